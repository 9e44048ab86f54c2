// Logic bench cases: the logic and training code with their loops closed around the lane model
#include "cases.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "bus.h"
#include "harness.h"
#include "regs.h"

namespace {

constexpr double STEP_PS = 12.5;

// The CDR acts on a word 3 words after its first bit is sampled: the half register, the vote's
// low half waiting for the high half, both halves' counts, the vote, the loop filter's phase
// and the walker's register, 6 clk cycles of 6.4 ns in all.
constexpr int LATENCY_WORDS = 3;

struct Outcome {
    bool pass = true;
    std::string detail;

    void require(bool condition, const std::string& what)
    {
        if (!condition) {
            if (pass) detail.clear();
            detail += (detail.empty() ? "" : ", ") + what;
            pass = false;
        }
    }

    void note(const std::string& what)
    {
        if (pass) detail += (detail.empty() ? "" : ", ") + what;
    }
};

std::string format(const char* pattern, double value)
{
    char text[96];
    std::snprintf(text, sizeof text, pattern, value);
    return text;
}

void model_defaults()
{
    harness::in_model();
    model_set_ppm(harness::plusarg_real("ppm", 100.0));
    model_set_pattern(7);
    model_set_sweep(0.0);
    model_set_current(1e6 * harness::plusarg_real("iph_pp", 100e-6), 1e6 * harness::plusarg_real("iph_avg", 70e-6));
    model_set_noise(-1.0, -1.0);
    model_set_steps(-1.0, -1.0);
    for (int slicer = 0; slicer < 8; slicer++) model_shift_offset(slicer, 0.0);
    for (int code = 0; code < 16; code++) {
        model_set_ctle_skew(code, 0.0);
        model_set_ctle_clip(code, -1.0);
    }
}

uint32_t status()
{
    return bus_read(REG_STATUS);
}

uint32_t state()
{
    return STATUS_STATE(status());
}

// polls once a microsecond until the sequencer reaches one of two states
uint32_t wait_state(uint32_t first, uint32_t second, int polls)
{
    uint32_t now = state();
    for (int poll = 0; poll < polls && now != first && now != second; poll++) {
        wait_us(1.0);
        now = state();
    }
    return now;
}

// reset and bring-up up to the training request
bool reach_training(int polls = 1000)
{
    harness::reset();
    wait_us(0.2);
    return train_wait_request(polls);
}

// Cases

Outcome bring_up_case()
{
    Outcome out;
    train_result result{};
    bool trained = bring_up(result, "");
    uint32_t now = status();
    double time_us = bus_read(REG_TIMERS) / harness::clk_hz() * 1e6;
    out.require(trained, "not trained");
    out.require(now & STATUS_LOCK, "not locked");
    out.require(STATUS_FLAGS(now) == 0, "error flags set");
    out.require(STATUS_STATE(now) == STATE_TRACK, "not tracking");
    out.require(time_us > 0 && time_us <= 400, format("train time %.1f us", time_us));
    out.note(format("trained in %.1f us", time_us));
    return out;
}

Outcome offset_beyond_trim()
{
    Outcome out;
    harness::in_model();
    model_shift_offset(2, 80.0);
    train_result result{};
    bring_up(result, "");
    uint32_t now = wait_state(STATE_TRACK, STATE_FAILED, 500);
    uint32_t trim = bus_read(REG_TRIM(2)) & 0x3F;
    out.require(STATUS_FLAGS(status()) & FLAG_OFFSET_RANGE, "offset flag not set");
    out.require(trim == 0x3F, "trim of d2 not at -31");
    out.require(now == STATE_TRACK || now == STATE_FAILED, "sequencer stuck in state " + std::to_string(now));
    out.note("ends in state " + std::to_string(now));
    return out;
}

// Front-end noise of 400 mV rms closes the eye at every code. Training raises the VGA code when
// no CTLE code opens at the first one, and at VGA 7 the 100 mV this case once used left spans
// of up to 15 steps (the note on training with a weak input).
Outcome no_span()
{
    Outcome out;
    out.require(reach_training(), "no training request");
    if (!out.pass) return out;
    harness::in_model();
    model_set_noise(400.0, -1.0);
    train_result result{};
    int outcome = train_lane(&result, nullptr);
    uint32_t now = wait_state(STATE_TRACK, STATE_FAILED, 100);
    uint32_t flags = STATUS_FLAGS(status());
    out.require(outcome == TRAIN_NO_SPAN, "training found a span");
    out.require(flags & FLAG_TRAIN_FAILED, "training-failed flag not set");
    out.require(!(status() & STATUS_TRAINED), "trained is set");
    out.require(now == STATE_TRACK, "sequencer in state " + std::to_string(now));
    return out;
}

Outcome edge_retrim()
{
    Outcome out;
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    const int slicer = 5;
    const double shift_mv = 12.0;
    uint32_t before = bus_read(REG_TRIM(slicer)) & 0x3F;
    model_shift_offset(slicer, shift_mv);
    harness::in_model();
    double start_mv = model_threshold(slicer);

    double threshold_mv = start_mv;
    int polls = 0;
    for (; polls < 40 && std::fabs(threshold_mv) > 3.0; polls++) {
        wait_us(10.0);
        harness::in_model();
        threshold_mv = model_threshold(slicer);
    }
    uint32_t after = bus_read(REG_TRIM(slicer)) & 0x3F;
    out.require(std::fabs(threshold_mv) <= 3.0, format("e1 threshold still %.1f mV", threshold_mv));
    out.require(after != before, "trim of e1 unchanged");
    out.require(status() & STATUS_LOCK, "lock lost");
    out.note(format("threshold %.1f mV", start_mv) + format(" to %.1f mV", threshold_mv)
             + " in " + std::to_string(10 * polls) + " us");
    return out;
}

// drift-free edge code: the model's unwrapped code minus a straight line through the locked samples
struct Trend {
    double slope = 0, offset = 0;

    void fit(const std::vector<double>& times, const std::vector<double>& codes)
    {
        double n = (double)times.size(), st = 0, sc = 0, stt = 0, stc = 0;
        for (size_t i = 0; i < times.size(); i++) {
            st += times[i];
            sc += codes[i];
            stt += times[i] * times[i];
            stc += times[i] * codes[i];
        }
        slope = (n * stc - st * sc) / (n * stt - st * st);
        offset = (sc - slope * st) / n;
    }

    double at(double time) const
    {
        return offset + slope * time;
    }
};

double edge_now()
{
    return harness::model("edge_unwrapped");
}

double time_us()
{
    return harness::now_ps() * 1e-6;
}

Outcome probe_tracking()
{
    Outcome out;
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    // a 0.6 UI eye from clock jitter at 100 ppm
    harness::in_model();
    model_set_noise(-1.0, 20.0);
    wait_us(5.0);
    uint32_t cdr = bus_read(REG_CDR) & (CDR_KP_LOG2(7) | CDR_KI_LOG2(15));

    double worst = 0;
    uint32_t errors = 0;
    bool locked = true;
    const int steps[] = {14, -14, 14, -14};
    for (int step : steps) {
        std::vector<double> times, codes, probe_times, probe_codes;
        for (int sample = 0; sample < 40; sample++) {
            wait_us(0.05);
            times.push_back(time_us());
            codes.push_back(edge_now());
        }

        bus_write(REG_CDR, cdr | CDR_OFFSET(TRAIN_CENTRE + step) | CDR_PROBE);
        for (int sample = 0; sample < 20; sample++) {
            wait_us(0.05);
            if (sample >= 15) {
                probe_times.push_back(time_us());
                probe_codes.push_back(edge_now());
            }
        }
        bus_write(REG_CDR, cdr | CDR_OFFSET(TRAIN_CENTRE));

        // the locked code before and after the probe sets the line the probe is held to
        wait_us(0.5);
        for (int sample = 0; sample < 40; sample++) {
            wait_us(0.05);
            times.push_back(time_us());
            codes.push_back(edge_now());
        }
        Trend trend;
        trend.fit(times, codes);
        double sum = 0;
        for (size_t i = 0; i < probe_times.size(); i++) sum += probe_codes[i] - trend.at(probe_times[i]);
        worst = std::max(worst, std::fabs(sum / probe_times.size()));

        // between probes the checker must stay clean
        bus_write(REG_CHECK_CTRL, CHECK_RUN | CHECK_CLEAR);
        wait_us(5.0);
        errors += bus_read(REG_ERRORS);
        locked = locked && (status() & STATUS_LOCK);
    }
    out.require(worst <= 2.0, format("edge code moved %.1f steps in a probe", worst));
    out.require(errors == 0, std::to_string(errors) + " errors outside the probes");
    out.require(locked, "lock lost");
    out.note(format("largest edge code move %.1f steps", worst));
    return out;
}

// Edge code against the locked line over every probe, sampled at each register transfer. A probe
// is watched from 0.3 us after the write that sets it, once the bit has crossed and the phase has
// started from its mean, up to the write that clears it, which lands before the bit crosses back.
struct ProbeDrift {
    Trend line;
    bool probing = false;
    double start_us = 0, first_us = -1, first_code = 0;
    double worst = 0;
    int probes = 0;

    void transfer(bool write, uint32_t address, uint32_t value)
    {
        bool cdr = write && address == REG_CDR;
        if (cdr && (value & CDR_PROBE) && !probing) {
            probing = true;
            start_us = time_us();
            first_us = -1;
            probes++;
            return;
        }
        if (!probing || time_us() < start_us + 0.3) {
            if (cdr && !(value & CDR_PROBE)) probing = false;
            return;
        }
        double code = edge_now();
        if (first_us < 0) {
            first_us = time_us();
            first_code = code;
        }
        worst = std::max(worst, std::fabs(code - first_code - line.slope * (time_us() - first_us)));
        if (cdr && !(value & CDR_PROBE)) probing = false;
    }
};

// The bisection's margins against a step-by-step scan that relocks for 2 us before every point.
// At 20 ps rms the error rate climbs over about three steps at each side of the span, so two
// scans of 1,024 bits a point may differ by two steps without either being dragged. A dragged
// phase shows directly as the edge code's drift over a probe, which must stay within 2 steps.
Outcome probe_span()
{
    Outcome out;
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    // the locked line over 5 us
    harness::in_model();
    model_set_noise(-1.0, 20.0);
    std::vector<double> times, codes;
    for (int sample = 0; sample < 100; sample++) {
        wait_us(0.05);
        times.push_back(time_us());
        codes.push_back(edge_now());
    }
    ProbeDrift drift;
    drift.line.fit(times, codes);
    harness::watch([&drift](bool write, uint32_t address, uint32_t value) { drift.transfer(write, address, value); });
    train_begin();

    int bisected[2], scanned[2];
    for (int side = 0; side < 2; side++) {
        int direction = side ? 1 : -1;
        bisected[side] = train_margin(direction);
        scanned[side] = 0;
        for (int step = 1; step < TRAIN_REACH; step++) {
            wait_us(2.0);
            if (!train_probe(direction * step)) break;
            scanned[side] = step;
        }
    }
    harness::watch(nullptr);
    for (int side = 0; side < 2; side++)
        out.require(std::abs(bisected[side] - scanned[side]) <= 2,
                    std::string(side ? "late" : "early") + " margin " + std::to_string(bisected[side])
                        + " against " + std::to_string(scanned[side]) + " scanned");
    out.require(drift.worst <= 2.0, format("edge code drifted %.1f steps in a probe", drift.worst));
    out.note("margins " + std::to_string(bisected[0]) + "/" + std::to_string(bisected[1]) + ", scanned "
             + std::to_string(scanned[0]) + "/" + std::to_string(scanned[1]) + format(", drift %.1f steps", drift.worst)
             + " at most over " + std::to_string(drift.probes) + " probes");
    return out;
}

Outcome select_walk()
{
    Outcome out;
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    // at Kp = 4 and -100 ppm the locked code turns upwards through the wrap from 127 to 0
    harness::in_model();
    model_set_ppm(-100.0);
    int changes = harness::bench("select_changes");
    int faults = harness::bench("select_faults");
    uint32_t cdr = (bus_read(REG_CDR) & CDR_KI_LOG2(15)) | CDR_KP_LOG2(2);
    bus_write(REG_CDR, cdr | CDR_OFFSET(TRAIN_CENTRE));
    wait_us(5.0);
    double turn = std::floor(edge_now() / 128);
    bool wrapped = false;
    for (int sample = 0; sample < 40 && !wrapped; sample++) {
        wait_us(1.0);
        wrapped = std::floor(edge_now() / 128) > turn;
    }

    // then random offsets within 16 steps of the centre; the CDR runs off meanwhile
    uint32_t random = 12345;
    for (int write = 0; write < 60; write++) {
        random = random * 1103515245u + 12345u;
        int offset = TRAIN_CENTRE + (int)((random >> 16) % 33) - 16;
        bus_write(REG_CDR, cdr | CDR_OFFSET(offset));
        wait_us(0.5);
    }
    bus_write(REG_CDR, (cdr & ~CDR_KP_LOG2(7)) | CDR_OFFSET(TRAIN_CENTRE));
    wait_us(2.0);
    out.require(harness::bench("select_faults") == faults, "a select changed at a non-zero weight");
    out.require(harness::bench("select_changes") > changes, "no select changed");
    out.require(wrapped, "the edge code did not wrap from 127 to 0");
    out.note(std::to_string(harness::bench("select_changes") - changes) + " select changes");
    return out;
}

// The data slicers sample 4 steps late at every CTLE code, so the winner's span lies off centre
// and its middle has to become the operating offset. The jitter keeps the spans inside the reach.
Outcome asymmetric_spans()
{
    Outcome out;
    harness::in_model();
    model_set_noise(-1.0, 20.0);
    for (int code = 0; code < 16; code++) model_set_ctle_skew(code, 4 * STEP_PS);
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    const train_point* winner = nullptr;
    bool asymmetric = false;
    for (int i = 0; i < result.points; i++) {
        const train_point& point = result.trace[i];
        if (point.early >= 0 && std::abs(point.early - point.late) >= 4) asymmetric = true;
        if (point.ctle == result.ctle && point.vga == result.vga) winner = &point;
    }
    out.require(winner != nullptr, "trained codes not in the trace");
    if (!out.pass) return out;
    for (int i = 0; i < result.points; i++) {
        const train_point& point = result.trace[i];
        out.require(train_score(&point) <= train_score(winner) + TRAIN_SCORE_SLACK,
                    "code " + std::to_string(point.ctle) + "/" + std::to_string(point.vga) + " had a wider span");
    }
    out.require(asymmetric, "no code had asymmetric spans");
    out.require(std::abs(winner->early - winner->late) >= 4, "the winner's span " + std::to_string(winner->early) + "/"
                                                                 + std::to_string(winner->late) + " was not off centre");

    // the operating offset, as written and as walked, against the middle of the span
    int middle = TRAIN_CENTRE + (winner->late - winner->early) / 2;
    uint32_t phase = bus_read(REG_PHASE);
    int walked = (int)((PHASE_DATA(phase) - PHASE_EDGE(phase)) & 0x7Fu);
    out.require(result.offset == middle, "operating offset " + std::to_string(result.offset) + " against a middle of "
                                             + std::to_string(middle));
    out.require((int)CDR_OFFSET_OF(bus_read(REG_CDR)) == middle, "data offset register not at the middle");
    out.require(std::abs(walked - middle) <= 1, "data code " + std::to_string(walked) + " steps from the edge code");

    // margins from the operating offset once tracking, without the probe offset
    train_begin();
    int early = train_margin(-1);
    int late = train_margin(+1);
    out.require(early > 0 && late > 0 && std::abs(early - late) <= 3,
                "margins " + std::to_string(early) + "/" + std::to_string(late) + " around the operating offset");
    out.note(std::string("trained ") + std::to_string(result.ctle) + "/" + std::to_string(result.vga) + " at margins "
             + std::to_string(winner->early) + "/" + std::to_string(winner->late) + ", offset "
             + std::to_string(result.offset) + ", then margins " + std::to_string(early) + "/" + std::to_string(late));
    return out;
}

// probe offset on the slice lines

int line(int slicer)
{
    return harness::bench(("line" + std::to_string(slicer)).c_str());
}

int level(int slicer)
{
    return harness::bench(("level" + std::to_string(slicer)).c_str());
}

// slice code of DAC A (0) or B (1) on its lines, and the level in the SLICE register
int slice_code(int dac)
{
    return harness::bench(dac ? "slice_b" : "slice_a") - 32;
}

int slice_level()
{
    return harness::bench("slice_level") - 32;
}

// slice codes off the slice level, and trim lines off their calibrated levels
std::string moved_lines()
{
    std::string moved;
    for (int dac = 0; dac < 2; dac++)
        if (slice_code(dac) != slice_level()) moved += (moved.empty() ? "" : " ") + std::string(dac ? "B" : "A");
    for (int slicer = 0; slicer < 8; slicer++)
        if (line(slicer) != level(slicer)) moved += (moved.empty() ? "" : " ") + std::string(slicer < 4 ? "d" : "e")
                                                    + std::to_string(slicer % 4);
    return moved;
}

struct ProbeCounts {
    int faults = harness::bench("probe_faults");
    int starts = harness::bench("probe_starts");
    int shown = harness::bench("probe_shown");
};

void thresholds(double* values)
{
    harness::in_model();
    for (int slicer = 0; slicer < 8; slicer++) values[slicer] = model_threshold(slicer);
}

// Probes of one bisection of the slice level from start to the end of the range, replayed from
// where it ended: every passing level lies at or inside that end and every failing one beyond.
int slice_bisection_probes(int start, int end, int direction)
{
    int clean = start, failing = direction > 0 ? TRAIN_SLICE_HIGHEST + 1 : TRAIN_SLICE_LOWEST - 1, probes = 0;
    while (std::abs(failing - clean) > 1) {
        int middle = (clean + failing) / 2;
        probes++;
        if (direction > 0 ? middle <= end : middle >= end)
            clean = middle;
        else
            failing = middle;
    }
    return probes;
}

int centre(const train_vertical& scan)
{
    int sum = scan.top + scan.bottom;
    return sum >= 0 ? sum / 2 : -((1 - sum) / 2);
}

// the vertical scans' probes: the tied codes' from level 0, the floor code's from the winner's centre
int vertical_probes(const train_result& result)
{
    int probes = 0, start = 0;
    for (int i = 0; i < result.verticals; i++) {
        const train_vertical& scan = result.vertical[i];
        if (i == result.verticals - 1)
            for (int j = 0; j < i; j++)
                if (result.vertical[j].ctle == result.ctle) start = centre(result.vertical[j]);
        probes += slice_bisection_probes(start, scan.top, +1) + slice_bisection_probes(start, scan.bottom, -1);
    }
    return probes;
}

// a probe by hand at the training request, at slice level 0 and off it, then training itself
Outcome probe_offset()
{
    Outcome out;
    ProbeCounts before;
    out.require(reach_training(), "no training request");
    if (!out.pass) return out;

    int steps = (int)PROBE_STEPS_OF(bus_read(REG_PROBE_OFFSET));
    double step_mv = harness::model("slice_step_mv");
    double quiet[8], probing[8], after[8];
    uint32_t cdr = bus_read(REG_CDR);
    thresholds(quiet);
    bus_write(REG_CDR, cdr | CDR_PROBE);
    wait_us(0.5);
    thresholds(probing);
    std::string during = moved_lines();
    bus_write(REG_CDR, cdr & ~CDR_PROBE);
    wait_us(0.5);
    thresholds(after);

    out.require(steps == TRAIN_PROBE_STEPS, "probe offset resets to " + std::to_string(steps) + " steps");
    for (int slicer = 0; slicer < 4; slicer++) {
        double wanted = (slicer % 2 == 0 ? 1 : -1) * steps * step_mv;
        double moved = probing[slicer] - quiet[slicer];
        out.require(std::fabs(moved - wanted) < 1e-6, "d" + std::to_string(slicer) + format(" moved %.2f mV", moved));
        out.require(after[slicer] == quiet[slicer], "d" + std::to_string(slicer) + " not restored");
    }
    for (int slicer = 4; slicer < 8; slicer++)
        out.require(probing[slicer] == quiet[slicer],
                    "e" + std::to_string(slicer - 4) + format(" moved %.2f mV", probing[slicer] - quiet[slicer]));
    out.require(during == "A B", "lines moved during the probe: " + during);

    // about a slice level, and clamped at both ends of the range
    const int levels[] = {-5, 30, -30};
    for (int base : levels) {
        bus_write(REG_SLICE, SLICE_VALUE(base));
        wait_us(0.5);
        int quiet_a = slice_code(0), quiet_b = slice_code(1);
        bus_write(REG_CDR, cdr | CDR_PROBE);
        wait_us(0.5);
        int a = slice_code(0), b = slice_code(1);
        bus_write(REG_CDR, cdr & ~CDR_PROBE);
        wait_us(0.5);
        out.require(quiet_a == base && quiet_b == base, "slice codes " + std::to_string(quiet_a) + "/"
                                                            + std::to_string(quiet_b) + " at level " + std::to_string(base));
        out.require(a == std::min(base + steps, TRAIN_SLICE_HIGHEST) && b == std::max(base - steps, TRAIN_SLICE_LOWEST),
                    "probe codes " + std::to_string(a) + "/" + std::to_string(b) + " about level " + std::to_string(base));
        out.require(slice_code(0) == base && slice_code(1) == base, "codes not back at level " + std::to_string(base));
    }
    bus_write(REG_SLICE, SLICE_VALUE(0));
    wait_us(0.5);
    if (!out.pass) return out;

    // Training: every probe seen, every width and floor probe with the offset, every vertical
    // probe at the slice level alone, no trim line moved
    ProbeCounts hand;
    train_result result{};
    out.require(train_lane(&result, nullptr) == TRAIN_OK, "training failed");
    wait_state(STATE_TRACK, STATE_FAILED, 50);
    ProbeCounts trained;
    int probes = 0;
    for (int i = 0; i < result.points; i++) probes += result.trace[i].early < 0 ? 1 : 1 + 2 * 4;
    probes += TRAIN_FLOOR_PROBES;
    int vertical = vertical_probes(result);
    int starts = trained.starts - hand.starts;
    out.require(starts == probes + vertical, std::to_string(starts) + " probes seen against " + std::to_string(probes)
                                                 + " width and floor and " + std::to_string(vertical) + " vertical taken");
    out.require(trained.shown - hand.shown == probes, std::to_string(trained.shown - hand.shown) + " of "
                                                          + std::to_string(probes) + " probes with the offset");
    out.require(trained.faults == before.faults, std::to_string(trained.faults - before.faults)
                                                     + " cycles with a slice or trim line off its value");
    out.require(moved_lines().empty(), "lines off their levels after training: " + moved_lines());
    out.require(slice_level() == result.slice, "slice register " + std::to_string(slice_level()) + " against "
                                                   + std::to_string(result.slice) + " trained");
    out.note(std::to_string(probes) + " probes at " + std::to_string(steps) + format(" steps (%.1f mV)", steps * step_mv)
             + " and " + std::to_string(vertical) + " vertical probes, slice level " + std::to_string(result.slice));
    return out;
}

// SLICE resets to 0, reads back in two's complement, moves the data thresholds alone and is held
// at 0 on the lines while calibration runs
Outcome slice_register()
{
    Outcome out;
    ProbeCounts before;
    harness::reset();
    wait_us(0.2);
    out.require(SLICE_OF(bus_read(REG_SLICE)) == 0, "SLICE resets to " + std::to_string(SLICE_OF(bus_read(REG_SLICE))));
    const int values[] = {-32, -1, 31, 9};
    for (int value : values) {
        bus_write(REG_SLICE, SLICE_VALUE(value));
        int read = SLICE_OF(bus_read(REG_SLICE));
        out.require(read == value, "SLICE reads " + std::to_string(read) + " after " + std::to_string(value));
    }

    // level 9 written before calibration: 0 on the lines while cal is high
    bool cal_seen = false;
    int cal_codes_off = 0;
    for (int poll = 0; poll < 400 && state() <= STATE_OFFSET_CAL; poll++) {
        wait_us(0.5);
        if (harness::bench("cal")) {
            cal_seen = true;
            if (slice_code(0) != 0 || slice_code(1) != 0) cal_codes_off++;
        }
    }
    out.require(cal_seen, "calibration not seen");
    out.require(cal_codes_off == 0, std::to_string(cal_codes_off) + " samples with a slice code off 0 under cal");
    wait_us(1.0);
    out.require(slice_code(0) == 9 && slice_code(1) == 9, "slice codes " + std::to_string(slice_code(0)) + "/"
                                                              + std::to_string(slice_code(1)) + " after calibration");

    // thresholds against level 0: exactly 9 steps on the data slicers, none on the edge slicers
    double step_mv = harness::model("slice_step_mv");
    double at_nine[8], at_zero[8];
    thresholds(at_nine);
    bus_write(REG_SLICE, SLICE_VALUE(0));
    wait_us(0.5);
    thresholds(at_zero);
    for (int slicer = 0; slicer < 8; slicer++) {
        double wanted = slicer < 4 ? 9 * step_mv : 0.0;
        double moved = at_nine[slicer] - at_zero[slicer];
        out.require(std::fabs(moved - wanted) < 1e-6, std::string(slicer < 4 ? "d" : "e") + std::to_string(slicer % 4)
                                                          + format(" moved %.2f mV", moved));
    }
    ProbeCounts after;
    out.require(after.faults == before.faults, std::to_string(after.faults - before.faults)
                                                   + " cycles with a slice or trim line off its value");
    out.note(format("9 steps moved the data thresholds %.1f mV", 9 * step_mv));
    return out;
}

// An eye taller than the slice range, with the slice step made 0.5 mV: every vertical scan
// reaches an end of the range, raises the flag and never reads as open, so the tied codes rank
// by score alone.
Outcome slice_scan_limit()
{
    Outcome out;
    harness::in_model();
    model_set_steps(-1.0, 0.5);
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    out.require(result.verticals >= 2, std::to_string(result.verticals) + " vertical scans");
    out.require(result.scan_limit == result.verticals, std::to_string(result.scan_limit) + " of "
                                                           + std::to_string(result.verticals) + " scans flagged");
    const train_point* best = nullptr;
    for (int i = 0; i < result.verticals; i++) {
        const train_vertical& scan = result.vertical[i];
        out.require(scan.limit && train_opening(&scan) < 0, "scan at CTLE " + std::to_string(scan.ctle) + " reads open, "
                                                                + std::to_string(scan.top) + "/" + std::to_string(scan.bottom));
        if (i == result.verticals - 1) continue;
        for (int j = 0; j < result.points; j++) {
            const train_point& point = result.trace[j];
            if (point.ctle != scan.ctle || point.vga != scan.vga) continue;
            if (!best || train_score(&point) > train_score(best)
                || (train_score(&point) == train_score(best) && point.ctle > best->ctle))
                best = &point;
        }
    }
    out.require(best && best->ctle == result.ctle, "trained CTLE " + std::to_string(result.ctle) + " against "
                                                       + std::to_string(best ? best->ctle : -1) + " by score");
    out.note(std::to_string(result.scan_limit) + " scans flagged, CTLE " + std::to_string(result.ctle)
             + ", slice level " + std::to_string(result.slice));
    return out;
}

// Training's probe heights in mV with the trim step at trim_mv: half the difference between the
// raised and the lowered data thresholds, sampled at every read of the bit count in a probe. They
// must be the probe and floor offsets in slice steps, whatever the trim step.
Outcome probe_heights(double trim_mv)
{
    Outcome out;
    harness::in_model();
    model_set_steps(trim_mv, -1.0);
    out.require(reach_training(), "no training request");
    if (!out.pass) return out;

    double step_mv = harness::model("slice_step_mv");
    double quiet[8];
    thresholds(quiet);
    auto height = [&quiet]() {
        double now[8];
        thresholds(now);
        return (now[0] - quiet[0] + now[2] - quiet[2] - now[1] + quiet[1] - now[3] + quiet[3]) / 4;
    };
    std::vector<double> heights;
    harness::watch([&heights, &height](bool write, uint32_t address, uint32_t) {
        if (write || address != REG_BITS) return;
        double value = height();
        for (double seen : heights)
            if (std::fabs(seen - value) < 1e-6) return;
        heights.push_back(value);
    });
    train_result result{};
    int outcome = train_lane(&result, nullptr);
    harness::watch(nullptr);
    out.require(outcome == TRAIN_OK, "training failed");

    std::sort(heights.begin(), heights.end());
    const double wanted[] = {0.0, TRAIN_PROBE_STEPS * step_mv, TRAIN_FLOOR_STEPS * step_mv};
    std::string seen;
    for (double value : heights) seen += format(seen.empty() ? "%.2f" : " %.2f", std::fabs(value) < 0.005 ? 0.0 : value);
    bool match = heights.size() == 3;
    for (size_t i = 0; match && i < 3; i++) match = std::fabs(heights[i] - wanted[i]) < 1e-6;
    out.require(match, "heights " + seen + format(" mV against 0, %.2f", wanted[1]) + format(" and %.2f", wanted[2]));
    out.note(format("trim step %.1f mV: heights ", trim_mv) + seen + " mV");
    return out;
}

Outcome heights_trim_low()
{
    return probe_heights(1.6);
}

Outcome heights_trim_high()
{
    return probe_heights(3.2);
}

int distinct_openings(const train_result& result)
{
    std::vector<int> seen;
    for (int i = 0; i < result.verticals - 1; i++) {
        int opening = train_opening(&result.vertical[i]);
        if (std::find(seen.begin(), seen.end(), opening) == seen.end()) seen.push_back(opening);
    }
    return (int)seen.size();
}

// The tied code with the larger vertical opening wins. A first training on a quiet lane, with a
// slice step of 7 mV so that no scan reaches an end of the range, scans its tied codes. A second
// clips the eyes of the two best-scored of them at 0.6 of their smaller half opening, which
// shortens each eye and keeps most of its width at the probes' 19 mV, so the codes that the
// second training scans differ in opening. Training must take the scanned code with the largest
// opening (then the higher score, then the larger code), and a clipped code must not win. The
// scores tie within a step, so which codes the second training scans is not fixed, and the note
// says whether a clipped code was among them.
Outcome vertical_choice()
{
    const double step_mv = 7.0;
    Outcome out;
    harness::in_model();
    model_set_noise(0.0, 0.0);
    model_set_steps(-1.0, step_mv);
    train_result first{};
    out.require(bring_up(first, ""), "not trained");
    out.require(first.verticals >= 3, "only " + std::to_string(first.verticals - 1) + " tied codes scanned first");
    if (!out.pass) return out;
    std::vector<int> clipped;
    harness::in_model();
    for (int i = 0; i < 2; i++) {
        const train_vertical& scan = first.vertical[i];
        double clip_mv = 0.6 * step_mv * std::min(scan.top, -scan.bottom);
        model_set_ctle_clip(scan.ctle, clip_mv);
        clipped.push_back(scan.ctle);
    }

    train_result result{};
    out.require(bring_up(result, ""), "not trained with two codes clipped");
    if (!out.pass) return out;

    const train_vertical* widest = nullptr;
    const train_point* widest_point = nullptr;
    int contested = 0;
    std::string openings;
    for (int i = 0; i < result.verticals - 1; i++) {
        const train_vertical& scan = result.vertical[i];
        const train_point* point = nullptr;
        for (int j = 0; j < result.points; j++)
            if (result.trace[j].ctle == scan.ctle && result.trace[j].vga == scan.vga) point = &result.trace[j];
        bool is_clipped = std::find(clipped.begin(), clipped.end(), scan.ctle) != clipped.end();
        contested += is_clipped;
        openings += (openings.empty() ? "" : ", ") + std::to_string(scan.ctle) + (is_clipped ? " (clipped): " : ": ")
                    + std::to_string(train_opening(&scan));
        if (!widest || train_opening(&scan) > train_opening(widest)
            || (train_opening(&scan) == train_opening(widest)
                && (train_score(point) > train_score(widest_point)
                    || (train_score(point) == train_score(widest_point) && scan.ctle > widest->ctle)))) {
            widest = &scan;
            widest_point = point;
        }
    }
    out.require(result.scan_limit == 0, std::to_string(result.scan_limit) + " scans reached the end of the range");
    out.require(result.verticals >= 3, "only " + std::to_string(result.verticals - 1) + " tied codes scanned");
    out.require(widest_point && (distinct_openings(result) > 1), "the scanned codes' openings don't differ (" + openings + ")");
    out.require(widest && widest->ctle == result.ctle, "trained CTLE " + std::to_string(result.ctle) + " against openings "
                                                           + openings);
    out.require(std::find(clipped.begin(), clipped.end(), result.ctle) == clipped.end(), "a clipped code won");
    out.note("CTLE " + std::to_string(clipped[0]) + " and " + std::to_string(clipped[1]) + " clipped, "
             + std::to_string(contested) + " scanned again; openings " + openings + "; trained CTLE "
             + std::to_string(result.ctle));
    return out;
}

// The VGA floor follows the input: on a quiet lane, a fifth of the photocurrent trains a larger VGA
// code, each training ends on its floor, and the width probes' offset is back afterwards.
Outcome vga_floor()
{
    Outcome out;
    harness::in_model();
    model_set_noise(0.0, 0.0);
    int trained[2] = {-1, -1};
    const double currents_ua[2] = {100.0, 20.0};
    for (int run = 0; run < 2; run++) {
        harness::in_model();
        model_set_current(currents_ua[run], 70.0);
        train_result result{};
        bool done = bring_up(result, "");
        out.require(done, format("not trained at %.0f uA", currents_ua[run]));
        if (!done) return out;
        trained[run] = result.vga;
        out.require(result.vga == result.floor, format("VGA code off its floor at %.0f uA", currents_ua[run]));
        int steps = (int)PROBE_STEPS_OF(bus_read(REG_PROBE_OFFSET));
        out.require(steps == TRAIN_PROBE_STEPS, "probe offset left at " + std::to_string(steps) + " steps");
    }
    out.require(trained[1] > trained[0] || trained[1] == 7,
                "VGA code " + std::to_string(trained[1]) + format(" at %.0f uA against ", currents_ua[1])
                    + std::to_string(trained[0]) + format(" at %.0f uA", currents_ua[0]));
    out.note("VGA " + std::to_string(trained[0]) + format(" at %.0f uA, ", currents_ua[0]) + std::to_string(trained[1])
             + format(" at %.0f uA", currents_ua[1]));
    return out;
}

// A probe ended by a hard reset, by a soft reset and by the training time-out
Outcome probe_cut_short()
{
    Outcome out;
    ProbeCounts before;

    // hard reset
    out.require(reach_training(), "no training request");
    if (!out.pass) return out;
    uint32_t cdr = bus_read(REG_CDR);
    bus_write(REG_CDR, cdr | CDR_PROBE);
    wait_us(0.5);
    out.require(moved_lines() == "A B", "probe offset not shown before the reset");
    harness::reset();
    out.require(moved_lines().empty(), "lines off their levels after a reset: " + moved_lines());
    out.require(train_wait_request(1000), "no training request after the reset");
    out.require(moved_lines().empty(), "lines off their levels at the next request: " + moved_lines());
    if (!out.pass) return out;

    // soft reset, which also clears the probe bit so the CDR can lock again
    cdr = bus_read(REG_CDR);
    bus_write(REG_CDR, cdr | CDR_PROBE);
    wait_us(0.5);
    out.require(moved_lines() == "A B", "probe offset not shown before the soft reset");
    bus_write(REG_CONTROL, CONTROL_SOFT_RESET);
    wait_us(1.0);
    out.require(moved_lines().empty(), "lines off their levels after a soft reset: " + moved_lines());
    out.require(!(bus_read(REG_CDR) & CDR_PROBE), "probe bit kept through a soft reset");
    out.require(train_wait_request(1000), "no training request after the soft reset");
    out.require(moved_lines().empty(), "lines off their levels at the next request: " + moved_lines());
    if (!out.pass) return out;

    // Training time-out with the probe bit left set. The sequencer loads a state's time-out
    // as it enters the state, so the training step runs out its own 350 us here.
    cdr = bus_read(REG_CDR);
    bus_write(REG_CDR, cdr | CDR_PROBE);
    wait_us(0.5);
    out.require(moved_lines() == "A B", "probe offset not shown before the time-out");
    uint32_t now = wait_state(STATE_TRACK, STATE_FAILED, 600);
    out.require(now == STATE_TRACK, "sequencer in state " + std::to_string(now) + " after the time-out");
    out.require(bus_read(REG_CDR) & CDR_PROBE, "probe bit cleared by the time-out");
    out.require(moved_lines().empty(), "lines off their levels after the time-out: " + moved_lines());
    bus_write(REG_CDR, cdr);

    ProbeCounts after;
    out.require(after.faults == before.faults, std::to_string(after.faults - before.faults)
                                                   + " cycles with a slice or trim line off its value");
    out.note(std::to_string(after.starts - before.starts) + " probes cut short");
    return out;
}

Outcome first_word()
{
    Outcome out;
    harness::reset();
    wait_us(2.0);
    int half = harness::bench("first_word_half");
    out.require(half != 0, "no valid word after reset");
    out.require(half != 100, "first word matches no pair of halves");
    out.require(half != 1, "first word holds the first half after reset");
    out.note("first word starts at half " + std::to_string(half - 1));
    return out;
}

Outcome dither()
{
    Outcome out;
    train_result result{};
    out.require(bring_up(result, ""), "not trained");
    if (!out.pass) return out;

    // the limit cycle alone: no frequency offset, no front-end noise, no jitter
    harness::in_model();
    model_set_ppm(0.0);
    model_set_noise(0.0, 0.0);
    wait_us(10.0);
    int kp = 1 << CDR_KP_LOG2(bus_read(REG_CDR));
    harness::in_bench();
    bench_code_window();
    wait_us(20.0);
    int span = harness::bench("code_span");
    int bound = (2 * LATENCY_WORDS + 1) * kp;
    out.require(span <= bound, "edge code span " + std::to_string(span) + " above " + std::to_string(bound));
    out.note("edge code span " + std::to_string(span) + " of " + std::to_string(bound) + " steps");
    return out;
}

// time-outs, each raised by its own stalled step

Outcome timeout_cal()
{
    Outcome out;
    harness::reset();
    wait_us(0.2);
    uint32_t timeouts = bus_read(REG_TIMEOUT_A);
    bus_write(REG_TIMEOUT_A, timeouts & ~0x00FF0000u);
    bus_write(REG_CONTROL, CONTROL_SOFT_RESET);
    wait_us(1.0);
    uint32_t now = wait_state(STATE_TRAIN, STATE_FAILED, 500);
    out.require(STATUS_FLAGS(status()) & FLAG_OFFSET_RANGE, "offset flag not set");
    out.require(now == STATE_TRAIN || now == STATE_FAILED, "sequencer stuck in state " + std::to_string(now));
    return out;
}

Outcome timeout_lock()
{
    Outcome out;
    // data slicers pushed past the signal once calibrated, so no data transition reaches the votes
    harness::reset();
    wait_us(0.2);
    wait_state(STATE_CDR_ACQUIRE, STATE_FAILED, 200);
    harness::in_model();
    for (int slicer = 0; slicer < 4; slicer++) model_shift_offset(slicer, 1000.0);
    uint32_t now = wait_state(STATE_FAILED, STATE_TRAIN, 500);
    uint32_t flags = STATUS_FLAGS(status());
    out.require(flags & FLAG_LOCK_TIMEOUT, "lock flag not set");
    out.require(now == STATE_FAILED, "sequencer in state " + std::to_string(now));
    out.require(!(status() & STATUS_TRAINED), "trained is set");
    return out;
}

Outcome timeout_sync()
{
    Outcome out;
    harness::in_model();
    model_set_pattern(31);
    harness::reset();
    uint32_t now = wait_state(STATE_FAILED, STATE_TRAIN, 500);
    uint32_t flags = STATUS_FLAGS(status());
    out.require(flags & FLAG_SYNC_FAILED, "sync flag not set");
    out.require(!(flags & FLAG_LOCK_TIMEOUT), "lock flag set");
    out.require(now == STATE_FAILED, "sequencer in state " + std::to_string(now));
    return out;
}

Outcome timeout_train()
{
    Outcome out;
    out.require(reach_training(), "no training request");
    if (!out.pass) return out;
    uint32_t now = wait_state(STATE_TRACK, STATE_FAILED, 600);
    uint32_t flags = STATUS_FLAGS(status());
    out.require(flags & FLAG_TRAIN_FAILED, "training flag not set");
    out.require(!(status() & STATUS_TRAINED), "trained is set");
    out.require(now == STATE_TRACK, "sequencer in state " + std::to_string(now));
    return out;
}

Outcome dcoc_limit()
{
    Outcome out;
    harness::in_model();
    model_set_current(1e6 * harness::plusarg_real("iph_pp", 100e-6), 250.0);
    harness::reset();
    wait_us(50.0);
    uint32_t flags = STATUS_FLAGS(status());
    out.require(flags & FLAG_DCOC_LIMIT, "DCOC flag not set");
    out.require(harness::bench("limit") == 1, "limit not raised");
    return out;
}

struct Case {
    const char* name;
    Outcome (*run)();
    int limit_us;
};

const Case CASES[] = {
    {"bring_up", bring_up_case, 1500},
    {"offset_beyond_trim", offset_beyond_trim, 2000},
    {"no_span", no_span, 1500},
    {"edge_retrim", edge_retrim, 2000},
    {"probe_tracking", probe_tracking, 1500},
    {"probe_span", probe_span, 1500},
    {"select_walk", select_walk, 1500},
    {"asymmetric_spans", asymmetric_spans, 1500},
    {"probe_offset", probe_offset, 1500},
    {"slice_register", slice_register, 500},
    {"slice_scan_limit", slice_scan_limit, 1500},
    {"heights_trim_low", heights_trim_low, 1500},
    {"heights_trim_high", heights_trim_high, 1500},
    {"vertical_choice", vertical_choice, 3000},
    {"probe_cut_short", probe_cut_short, 1500},
    {"vga_floor", vga_floor, 1500},
    {"first_word", first_word, 100},
    {"dither", dither, 1500},
    {"timeout_cal", timeout_cal, 1000},
    {"timeout_lock", timeout_lock, 1000},
    {"timeout_sync", timeout_sync, 1000},
    {"timeout_train", timeout_train, 1500},
    {"dcoc_limit", dcoc_limit, 200},
};

}  // namespace

namespace cases {

// case:NAME or case:NAME,NAME,...
bool selected(const std::string& mode, const std::string& name)
{
    std::string list = "," + mode.substr(mode.find(':') + 1) + ",";
    return mode.rfind("case:", 0) == 0 && list.find("," + name + ",") != std::string::npos;
}

uint64_t cycle_limit(const std::string& mode)
{
    uint64_t total = 0;
    for (const Case& item : CASES)
        if (mode == "cases" || selected(mode, item.name)) total += (uint64_t)item.limit_us * 157;
    return total;
}

int run(const std::string& mode)
{
    int failures = 0, count = 0;
    for (const Case& item : CASES) {
        if (mode != "cases" && !selected(mode, item.name)) continue;
        model_defaults();
        int faults = harness::bench("select_faults");
        double line_faults = harness::model("line_faults");
        Outcome out = item.run();
        out.require(harness::bench("select_faults") == faults, "a select changed at a non-zero weight");
        out.require(harness::model("line_faults") == line_faults, "lines without a code or complement");
        std::printf("%-20s %s%s%s\n", item.name, out.pass ? "pass" : "FAIL", out.detail.empty() ? "" : ": ",
                    out.detail.c_str());
        std::fflush(stdout);
        failures += out.pass ? 0 : 1;
        count++;
    }
    if (count == 0) harness::fail("no case named " + mode);
    harness::print("cases", count);
    harness::print("failures", failures);
    return 0;
}

}  // namespace cases
