/* CTLE and VGA training on the lane by a phase-margin scan */
#include "train.h"

#include "bus.h"
#include "regs.h"

#define PROBE_BITS 1024u
#define BISECTION_STEPS 4
#define SETTLE_US 1.0
#define RELOCK_US 0.2
#define POLL_LIMIT 200

static uint32_t cdr_base;
static int operating = TRAIN_CENTRE;

static void set_offset(int offset, int probe)
{
    bus_write(REG_CDR, cdr_base | CDR_OFFSET(offset) | (probe ? CDR_PROBE : 0));
}

/* the data code reaches edge code + offset one step a cycle */
static int wait_walk(int offset)
{
    for (int poll = 0; poll < POLL_LIMIT; poll++) {
        uint32_t phase = bus_read(REG_PHASE);
        if (((PHASE_DATA(phase) - PHASE_EDGE(phase)) & 0x7Fu) == (uint32_t)(offset & 0x7F))
            return 1;
    }
    return 0;
}

/* one probe: 1 if PROBE_BITS bits pass without an error at the operating offset + step */
int train_probe(int step)
{
    int offset = operating + step;
    int clean = 0;

    set_offset(offset, 1);
    if (wait_walk(offset)) {
        int cleared = 0;
        bus_write(REG_CHECK_CTRL, CHECK_RUN | CHECK_CLEAR);
        for (int poll = 0; poll < POLL_LIMIT; poll++) {
            uint32_t bits = bus_read(REG_BITS);

            /* the count reads back through a crossing, so wait to see it restart */
            if (bits < PROBE_BITS)
                cleared = 1;
            else if (cleared) {
                clean = bus_read(REG_ERRORS) == 0;
                break;
            }
        }
    }

    /* back with the votes still ignored, so the walk back can't drag the edge phase */
    set_offset(operating, 1);
    wait_walk(operating);
    set_offset(operating, 0);
    wait_us(RELOCK_US);
    return clean;
}

/* last clean step in one direction, by bisection between the operating offset and the reach */
int train_margin(int direction)
{
    int clean = 0, failing = TRAIN_REACH;

    for (int step = 0; step < BISECTION_STEPS; step++) {
        int middle = (clean + failing) / 2;
        if (train_probe(direction * middle))
            clean = middle;
        else
            failing = middle;
    }
    return clean;
}

static void measure(struct train_result *result, int ctle, int vga, FILE *trace)
{
    struct train_point *point;

    for (int i = 0; i < result->points; i++)
        if (result->trace[i].ctle == ctle && result->trace[i].vga == vga)
            return;
    if (ctle < 0 || ctle > 15 || vga < 0 || vga > 7 || result->points >= TRAIN_MAX_CODES)
        return;

    bus_write(REG_CODES, CODES_VALUE(ctle, vga));
    wait_us(SETTLE_US);

    point = &result->trace[result->points++];
    point->ctle = ctle;
    point->vga = vga;
    if (train_probe(0)) {
        point->early = train_margin(-1);
        point->late = train_margin(+1);
    } else {
        point->early = -1;
        point->late = -1;
    }
    if (trace)
        fprintf(trace, "%d %d %d %d %.1f\n", ctle, vga, point->early, point->late, 0.5 * train_score(point));
}

/* half the error-free span, in half steps */
int train_score(const struct train_point *point)
{
    if (point->early < 0)
        return -1;
    return point->early + point->late;
}

/* Scores within one bisection step of the best are taken as equal. Among those the larger CTLE
   code wins, because at equal margin more bandwidth leaves more room against jitter, then the
   smaller VGA code, because the probe offset already ranks the codes by amplitude, then the
   higher score, then the earlier code. */
static int preferred(const struct train_point *point, const struct train_point *winner)
{
    if (point->ctle != winner->ctle)
        return point->ctle > winner->ctle;
    if (point->vga != winner->vga)
        return point->vga < winner->vga;
    return train_score(point) > train_score(winner);
}

static const struct train_point *best(const struct train_result *result)
{
    const struct train_point *winner = 0;
    int top = -1;

    for (int i = 0; i < result->points; i++)
        if (train_score(&result->trace[i]) > top)
            top = train_score(&result->trace[i]);
    if (top < 0)
        return 0;

    for (int i = 0; i < result->points; i++) {
        const struct train_point *point = &result->trace[i];
        if (train_score(point) < 0 || train_score(point) < top - TRAIN_SCORE_SLACK)
            continue;
        if (!winner || preferred(point, winner))
            winner = point;
    }
    return winner;
}

/* The VGA floor: the smallest VGA code at which the eye stays open at the operating offset with
   the data slicers' thresholds TRAIN_FLOOR_STEPS off zero, found by bisection over the eight
   codes on the assumption that the eye grows with the code. The width probes at 20 mV rank the
   codes by amplitude only while the eye is small against them; where the transitions are fast the
   width hardly grows with the code, every VGA code scores within one step, and the tie rule would
   keep the smallest code at every corner. The floor sets the amplitude the way an AGC does, and
   its code is then scored for the span that places the operating offset. */
static int vga_floor(int ctle, FILE *trace)
{
    int low = 0, high = 7;

    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_FLOOR_STEPS));
    while (low < high) {
        int code = (low + high) / 2;
        int clean;

        bus_write(REG_CODES, CODES_VALUE(ctle, code));
        wait_us(SETTLE_US);
        clean = train_probe(0);
        if (trace)
            fprintf(trace, "# floor probe ctle %d vga %d at %d steps: %s\n", ctle, code, TRAIN_FLOOR_STEPS,
                    clean ? "open" : "closed");
        if (clean)
            high = code;
        else
            low = code + 1;
    }
    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_PROBE_STEPS));
    return low;
}

/* A code at the top of its range may mean the range is too short, so it is reported. */
static void report(const struct train_result *result, FILE *trace)
{
    if (trace)
        fprintf(trace, "# trained ctle %d vga %d data offset %d\n", result->ctle, result->vga, result->offset);
    if (result->at_top & TRAIN_TOP_CTLE) {
        if (trace)
            fprintf(trace, "# CTLE code %d is the top of its range\n", result->ctle);
        fprintf(stderr, "note: training ended at CTLE code %d, the top of its range\n", result->ctle);
    }
    if (result->at_top & TRAIN_TOP_VGA) {
        if (trace)
            fprintf(trace, "# VGA code %d is the top of its range\n", result->vga);
        fprintf(stderr, "note: training ended at VGA code %d, the top of its range\n", result->vga);
    }
}

void train_begin(void)
{
    uint32_t cdr = bus_read(REG_CDR);

    cdr_base = cdr & (CDR_KP_LOG2(7) | CDR_KI_LOG2(15));
    operating = (int)CDR_OFFSET_OF(cdr);
}

int train_wait_request(int poll_limit)
{
    for (int poll = 0; poll < poll_limit; poll++) {
        uint32_t status = bus_read(REG_STATUS);
        if (status & STATUS_TRAIN_REQUEST)
            return 1;
        if (STATUS_STATE(status) == STATE_FAILED)
            return 0;
        wait_us(1.0);
    }
    return 0;
}

int train_lane(struct train_result *result, FILE *trace)
{
    const struct train_point *winner;
    uint32_t codes = bus_read(REG_CODES);
    int vga = (int)CODES_VGA(codes);
    int ctle;

    result->points = 0;
    result->offset = -1;
    result->at_top = 0;
    result->floor = 0;
    train_begin();
    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_PROBE_STEPS));

    /* every code is scanned from the centre, whatever offset an earlier training left */
    operating = TRAIN_CENTRE;
    set_offset(operating, 0);
    wait_walk(operating);
    if (trace)
        fprintf(trace, "# ctle vga early late score\n");

    /* every second CTLE code, then the neighbours of the best */
    for (ctle = 0; ctle < 16; ctle += 2)
        measure(result, ctle, vga, trace);
    winner = best(result);
    ctle = winner ? winner->ctle : (int)CODES_CTLE(codes);
    measure(result, ctle - 1, vga, trace);
    measure(result, ctle + 1, vga, trace);
    winner = best(result);
    ctle = winner ? winner->ctle : ctle;

    /* the VGA: the floor, where the eye reaches the height asked for, scored as every code is */
    result->floor = vga_floor(ctle, trace);
    measure(result, ctle, result->floor, trace);
    winner = 0;
    for (int i = 0; i < result->points; i++)
        if (result->trace[i].ctle == ctle && result->trace[i].vga == result->floor && train_score(&result->trace[i]) >= 0)
            winner = &result->trace[i];
    if (!winner)
        winner = best(result);

    if (!winner) {
        result->status = TRAIN_NO_SPAN;
        result->ctle = -1;
        result->vga = -1;
        bus_write(REG_CONTROL, CONTROL_TRAIN_FAIL);
        return TRAIN_NO_SPAN;
    }

    /* the middle of the winning span becomes the operating offset */
    result->status = TRAIN_OK;
    result->ctle = winner->ctle;
    result->vga = winner->vga;
    result->offset = TRAIN_CENTRE + (winner->late - winner->early) / 2;
    result->at_top = (winner->ctle == 15 ? TRAIN_TOP_CTLE : 0) | (winner->vga == 7 ? TRAIN_TOP_VGA : 0);
    bus_write(REG_CODES, CODES_VALUE(winner->ctle, winner->vga));
    operating = result->offset;
    set_offset(operating, 0);
    wait_walk(operating);
    wait_us(SETTLE_US);
    report(result, trace);
    bus_write(REG_CONTROL, CONTROL_TRAIN_DONE);
    return TRAIN_OK;
}
