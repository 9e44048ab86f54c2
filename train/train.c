/* CTLE, slice level and VGA training on the lane by phase-margin and vertical scans */
#include "train.h"

#include <stdlib.h>

#include "bus.h"
#include "regs.h"

#define PROBE_BITS 1024u
#define BISECTION_STEPS 4
#define SETTLE_US 1.0
#define RELOCK_US 0.2
#define POLL_LIMIT 200
#define SLICE_SETTLE_US 0.1  /* words decided at the old level drain from the deserializer and the votes */

static uint32_t cdr_base;
static int operating = TRAIN_CENTRE;
static int slice;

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

/* 1 if PROBE_BITS bits pass without an error */
static int count_clean(void)
{
    int cleared = 0;

    bus_write(REG_CHECK_CTRL, CHECK_RUN | CHECK_CLEAR);
    for (int poll = 0; poll < POLL_LIMIT; poll++) {
        uint32_t bits = bus_read(REG_BITS);

        /* the count reads back through a crossing, so wait to see it restart */
        if (bits < PROBE_BITS)
            cleared = 1;
        else if (cleared)
            return bus_read(REG_ERRORS) == 0;
    }
    return 0;
}

/* one probe: 1 if PROBE_BITS bits pass without an error at the operating offset + step */
int train_probe(int step)
{
    int offset = operating + step;
    int clean = 0;

    set_offset(offset, 1);
    if (wait_walk(offset))
        clean = count_clean();

    /* back with the votes still ignored, so the walk back can't drag the edge phase */
    set_offset(operating, 1);
    wait_walk(operating);
    set_offset(operating, 0);
    wait_us(RELOCK_US);
    return clean;
}

/* One probe at a slice level, at the operating offset. The level is written only while the
   probe bit holds the CDR's votes off, because a threshold outside the eye garbles them. The
   bit stays set until the votes of the decisions taken at that level have left the loop's
   pipeline, or they would kick the phase the next probe starts from. */
int train_slice_probe(int level)
{
    int clean;

    set_offset(operating, 1);
    bus_write(REG_SLICE, SLICE_VALUE(level));
    wait_us(SLICE_SETTLE_US);
    clean = count_clean();
    bus_write(REG_SLICE, SLICE_VALUE(slice));
    wait_us(SLICE_SETTLE_US);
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

/* Last clean slice level in one direction from the present one, by bisection up to the end of
   the range. A scan that ends there has not found the eye's edge. */
int train_slice_margin(int direction)
{
    int clean = slice;
    int failing = direction > 0 ? TRAIN_SLICE_HIGHEST + 1 : TRAIN_SLICE_LOWEST - 1;

    while (abs(failing - clean) > 1) {
        int middle = (clean + failing) / 2;
        if (train_slice_probe(middle))
            clean = middle;
        else
            failing = middle;
    }
    return clean;
}

/* operating offset of a scored code, the middle of its span */
static int middle(const struct train_point *point)
{
    return TRAIN_CENTRE + (point->late - point->early) / 2;
}

static int floor_half(int sum)
{
    return sum >= 0 ? sum / 2 : -((1 - sum) / 2);
}

int train_opening(const struct train_vertical *scan)
{
    return scan->limit ? -1 : scan->top - scan->bottom;
}

static void vertical_scan(struct train_result *result, int ctle, int vga, int offset, FILE *trace)
{
    struct train_vertical *scan = &result->vertical[result->verticals++];

    bus_write(REG_CODES, CODES_VALUE(ctle, vga));
    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(0));
    wait_us(SETTLE_US);
    operating = offset;
    set_offset(operating, 0);
    wait_walk(operating);

    scan->ctle = ctle;
    scan->vga = vga;
    scan->offset = offset;
    scan->top = train_slice_margin(+1);
    scan->bottom = train_slice_margin(-1);
    scan->limit = scan->top >= TRAIN_SLICE_HIGHEST || scan->bottom <= TRAIN_SLICE_LOWEST;
    if (scan->limit)
        result->scan_limit++;

    if (trace)
        fprintf(trace, "# vertical ctle %d vga %d offset %d top %d bottom %d opening %d centre %d%s\n", ctle, vga,
                offset, scan->top, scan->bottom, scan->top - scan->bottom, floor_half(scan->top + scan->bottom),
                scan->limit ? " limit" : "");
    if (scan->limit)
        fprintf(stderr, "note: the vertical scan at CTLE code %d, VGA code %d ended at slice level %d, the end of "
                "its range\n", ctle, vga, scan->top >= TRAIN_SLICE_HIGHEST ? scan->top : scan->bottom);

    operating = TRAIN_CENTRE;
    set_offset(operating, 0);
    wait_walk(operating);
}

/* the slice level at the centre of a scan, from then on the base of every probe */
static void set_slice(struct train_result *result, const struct train_vertical *scan, FILE *trace)
{
    slice = floor_half(scan->top + scan->bottom);
    result->slice = slice;
    bus_write(REG_SLICE, SLICE_VALUE(slice));
    if (trace)
        fprintf(trace, "# slice level %d\n", slice);
}

static void measure(struct train_result *result, int ctle, int vga, int again, FILE *trace)
{
    struct train_point *point;

    for (int i = 0; i < result->points && !again; i++)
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

/* Scores within one bisection step of the best are taken as equal. Among those the higher score
   ranks first, then the larger CTLE code, because at the slow corners the front end's bandwidth
   falls with the code, then the smaller VGA code. The vertical scan takes the best three. */
static int preferred(const struct train_point *point, const struct train_point *winner)
{
    if (train_score(point) != train_score(winner))
        return train_score(point) > train_score(winner);
    if (point->ctle != winner->ctle)
        return point->ctle > winner->ctle;
    return point->vga < winner->vga;
}

/* The tied codes, best first: scores within TRAIN_SCORE_SLACK of the best; returns their count */
static int tied(const struct train_result *result, const struct train_point **order, int most)
{
    int top = -1, count = 0;

    for (int i = 0; i < result->points; i++)
        if (train_score(&result->trace[i]) > top)
            top = train_score(&result->trace[i]);
    if (top < 0)
        return 0;

    for (int i = 0; i < result->points; i++) {
        const struct train_point *point = &result->trace[i];
        int place;
        if (train_score(point) < 0 || train_score(point) < top - TRAIN_SCORE_SLACK)
            continue;
        for (place = count; place > 0 && preferred(point, order[place - 1]); place--)
            ;
        if (place >= most)
            continue;
        if (count < most)
            count++;
        for (int later = count - 1; later > place; later--)
            order[later] = order[later - 1];
        order[place] = point;
    }
    return count;
}

static const struct train_point *best(const struct train_result *result)
{
    const struct train_point *order[1];
    return tied(result, order, 1) ? order[0] : 0;
}

/* Among the tied codes the larger vertical opening wins, then the higher score, then the larger
   CTLE code. A scan that reached the end of the slice range ranks below every other. */
static int taller(const struct train_vertical *scan, const struct train_point *point,
                  const struct train_vertical *winner_scan, const struct train_point *winner)
{
    if (train_opening(scan) != train_opening(winner_scan))
        return train_opening(scan) > train_opening(winner_scan);
    if (train_score(point) != train_score(winner))
        return train_score(point) > train_score(winner);
    return point->ctle > winner->ctle;
}

/* The VGA floor: the smallest VGA code at which the eye stays open at the winner's operating
   offset with the data slicers TRAIN_FLOOR_STEPS about the slice level, found by bisection over
   the eight codes on the assumption that the eye grows with the code. The width probes at 20 mV
   rank the codes by amplitude only while the eye is small against them; where the transitions
   are fast the width hardly grows with the code, and a vertical rule would take the top gain
   into compression. The floor sets the amplitude the way an AGC does. */
static int vga_floor(int ctle, int offset, FILE *trace)
{
    int low = 0, high = 7;

    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_FLOOR_STEPS));
    operating = offset;
    while (low < high) {
        int code = (low + high) / 2;
        int clean;

        bus_write(REG_CODES, CODES_VALUE(ctle, code));
        wait_us(SETTLE_US);
        set_offset(operating, 0);
        wait_walk(operating);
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
    operating = TRAIN_CENTRE;
    set_offset(operating, 0);
    wait_walk(operating);
    return low;
}

/* A code at the top of its range may mean the range is too short, so it is reported. */
static void report(const struct train_result *result, FILE *trace)
{
    if (trace)
        fprintf(trace, "# trained ctle %d vga %d data offset %d slice level %d\n", result->ctle, result->vga,
                result->offset, result->slice);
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
    if (result->scan_limit && trace)
        fprintf(trace, "# %d vertical scans reached the end of the slice range\n", result->scan_limit);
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

/* every second CTLE code at one VGA code, then the neighbours of the best */
static void scan_ctle(struct train_result *result, int vga, int fallback, FILE *trace)
{
    const struct train_point *winner;
    int ctle;

    for (ctle = 0; ctle < 16; ctle += 2)
        measure(result, ctle, vga, 0, trace);
    winner = best(result);
    ctle = winner ? winner->ctle : fallback;
    measure(result, ctle - 1, vga, 0, trace);
    measure(result, ctle + 1, vga, 0, trace);
}

int train_lane(struct train_result *result, FILE *trace)
{
    const struct train_point *winner, *order[TRAIN_VERTICAL_CODES];
    const struct train_vertical *winner_scan;
    uint32_t codes = bus_read(REG_CODES);
    int vga = (int)CODES_VGA(codes);
    int ctle, count, offset;

    result->points = 0;
    result->verticals = 0;
    result->offset = -1;
    result->slice = 0;
    result->at_top = 0;
    result->scan_limit = 0;
    result->floor = 0;
    train_begin();
    slice = 0;
    bus_write(REG_SLICE, SLICE_VALUE(slice));
    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_PROBE_STEPS));

    /* every code is scanned from the centre, whatever offset an earlier training left */
    operating = TRAIN_CENTRE;
    set_offset(operating, 0);
    wait_walk(operating);
    if (trace)
        fprintf(trace, "# ctle vga early late score\n");

    scan_ctle(result, vga, (int)CODES_CTLE(codes), trace);
    count = tied(result, order, TRAIN_VERTICAL_CODES);

    /* No code opens at this VGA code when the input is weak, so the amplitude is raised to the
       floor at the register's CTLE code first and the codes are scanned again there. */
    if (count == 0) {
        vga = vga_floor((int)CODES_CTLE(codes), TRAIN_CENTRE, trace);
        if (trace)
            fprintf(trace, "# no CTLE code open at the first VGA code, scanned again at VGA %d\n", vga);
        result->points = 0;
        scan_ctle(result, vga, (int)CODES_CTLE(codes), trace);
        count = tied(result, order, TRAIN_VERTICAL_CODES);
    }

    /* the best tied codes by vertical opening at their own operating offsets */
    if (count == 0) {
        result->status = TRAIN_NO_SPAN;
        result->ctle = -1;
        result->vga = -1;
        bus_write(REG_CONTROL, CONTROL_TRAIN_FAIL);
        return TRAIN_NO_SPAN;
    }
    winner = 0;
    winner_scan = 0;
    for (int i = 0; i < count; i++) {
        const struct train_vertical *scan = &result->vertical[result->verticals];
        vertical_scan(result, order[i]->ctle, order[i]->vga, middle(order[i]), trace);
        if (!winner || taller(scan, order[i], winner_scan, winner)) {
            winner = order[i];
            winner_scan = scan;
        }
    }
    ctle = winner->ctle;
    offset = middle(winner);
    set_slice(result, winner_scan, trace);

    /* the VGA: the floor about the slice level, which then moves with the amplitude */
    result->floor = vga_floor(ctle, offset, trace);
    vertical_scan(result, ctle, result->floor, offset, trace);
    set_slice(result, &result->vertical[result->verticals - 1], trace);

    /* the floor's code scored at the slice level */
    bus_write(REG_PROBE_OFFSET, PROBE_STEPS(TRAIN_PROBE_STEPS));
    measure(result, ctle, result->floor, 1, trace);
    winner = &result->trace[result->points - 1];
    if (winner->ctle != ctle || winner->vga != result->floor || train_score(winner) < 0)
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
    result->offset = middle(winner);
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
