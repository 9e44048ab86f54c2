// Train, soak, lane and eye modes of the simulator
#include "modes.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "bus.h"
#include "cases.h"
#include "harness.h"
#include "regs.h"
#include "train.h"

using harness::print;

namespace {

constexpr double SOAK_BITS = 1e7;
constexpr int SOAK_STEPS = 1000;
constexpr double LANE_SETTLE_US = 20.0;
constexpr int LANE_WORDS = 64;

void print_codes()
{
    uint32_t codes = bus_read(REG_CODES);
    uint32_t phase = bus_read(REG_PHASE);
    print("ctle_code", CODES_CTLE(codes));
    print("vga_code", CODES_VGA(codes));
    print("data_code", PHASE_DATA(phase));
    print("edge_code", PHASE_EDGE(phase));
    print("data_offset", CDR_OFFSET_OF(bus_read(REG_CDR)));
    print("dcoc_fast", (bus_read(REG_STATUS) & STATUS_FAST) ? 1 : 0);
    for (int slicer = 0; slicer < 8; slicer++)
        print("trim" + std::to_string(slicer), bus_read(REG_TRIM(slicer)) & 0x3F);
    print("slice_level", SLICE_OF(bus_read(REG_SLICE)));
}

std::string flag_names(uint32_t flags)
{
    const std::pair<uint32_t, const char*> names[] = {
        {FLAG_OFFSET_RANGE, "offset_range"}, {FLAG_LOCK_TIMEOUT, "lock_timeout"}, {FLAG_SYNC_FAILED, "sync_failed"},
        {FLAG_TRAIN_FAILED, "train_failed"}, {FLAG_DCOC_LIMIT, "dcoc_limit"}};
    std::string text;
    for (auto& [flag, name] : names)
        if (flags & flag) text += (text.empty() ? "" : ", ") + std::string(name);
    char bits[16];
    std::snprintf(bits, sizeof bits, " (0x%02x)", flags);
    return text + bits;
}

int train_mode()
{
    train_result result{};
    bool ok = bring_up(result, harness::plusarg("trace", ""));
    uint32_t status = bus_read(REG_STATUS);

    // A lane that never trained has no timer value, so the length of its run stands in and
    // trained = 0 says so. Model mode then drops the figure, because a sequencer that gave up
    // early would print a short run.
    bool done = ok && (status & STATUS_TRAINED);
    double time_us = done ? bus_read(REG_TIMERS) / harness::clk_hz() * 1e6 : harness::now_ps() * 1e-6;
    print("train_time_us", time_us);
    print("trained", done ? 1 : 0);
    print("lock", (status & STATUS_LOCK) ? 1 : 0);
    print("err_flags", STATUS_FLAGS(status));
    print_codes();
    print("slice_scan_limit", result.scan_limit);
    print("dcoc_limit", harness::bench("limit"));
    print("dcoc_sink_ua", harness::model("sink_ua"));
    print("select_faults", harness::bench("select_faults"));
    print("line_faults", harness::model("line_faults"));
    if (!ok) std::fprintf(stderr, "note: training did not end trained\n");
    return 0;
}

// PRBS31 from the all-ones seed while temperature and supply sweep along the run
int soak_mode()
{
    // +sweep=down trains at the hot, high-supply end and sweeps back to the cold one
    std::string direction = harness::plusarg("sweep", "up");
    if (direction != "up" && direction != "down") harness::fail("+sweep must be up or down");
    bool down = direction == "down";
    harness::in_model();
    model_set_sweep(down ? 1.0 : 0.0);

    train_result result{};
    if (!bring_up(result, harness::plusarg("trace", ""))) harness::fail("the lane did not train before the soak");

    uint32_t retrains_before = bus_read(REG_RETRAINS);
    double ui_us = 1e6 / harness::model("bit_rate");
    double step_us = SOAK_BITS / SOAK_STEPS * ui_us;
    double noise = 0, slicer_noise = 0, jitter = 0;

    // +soak_log=FILE writes one line a sweep step from monitors only, so the run stays the same
    FILE* log = nullptr;
    std::string log_path = harness::plusarg("soak_log", "");
    if (!log_path.empty() && !(log = std::fopen(log_path.c_str(), "w"))) harness::fail("cannot write " + log_path);
    if (log) std::fprintf(log, "# step sweep errors edge_code data_code integral sink_ua trim4 trim5 trim6 trim7\n");

    harness::in_model();
    model_set_pattern(31);
    bus_write(REG_CONTROL, CONTROL_PRBS31);
    wait_us(2.0);
    bus_write(REG_CHECK_CTRL, CHECK_RUN | CHECK_CLEAR);

    for (int step = 0; step <= SOAK_STEPS; step++) {
        harness::in_model();
        model_set_sweep(down ? 1.0 - (double)step / SOAK_STEPS : (double)step / SOAK_STEPS);
        noise = std::max(noise, harness::model("noise_mv_rms"));
        slicer_noise = std::max(slicer_noise, harness::model("slicer_noise_mv_rms"));
        jitter = std::max(jitter, harness::model("jitter_ps_rms"));
        if (log)
            std::fprintf(log, "%d %.4f %d %d %d %d %.3f %d %d %d %d\n", step, down ? 1.0 - (double)step / SOAK_STEPS
                         : (double)step / SOAK_STEPS, harness::bench("check_errors"),
                         (int)harness::model("edge_unwrapped"), (int)harness::model("data_unwrapped"),
                         harness::bench("integral") - 32768, harness::model("sink_ua"),
                         harness::bench("trim4"), harness::bench("trim5"), harness::bench("trim6"), harness::bench("trim7"));
        if (step == SOAK_STEPS) break;
        wait_us(step_us);
        if (bus_read(REG_STATUS) & STATUS_TRAIN_REQUEST) train_lane(&result, nullptr);
    }
    for (int poll = 0; poll < 100 && bus_read(REG_BITS) < SOAK_BITS; poll++) wait_us(0.1);

    if (log) std::fclose(log);
    print("soak_errors", bus_read(REG_ERRORS));
    print("soak_retrains", bus_read(REG_RETRAINS) - retrains_before);
    print("soak_bits", bus_read(REG_BITS));
    print("noise_mv_rms", noise);
    print("slicer_noise_mv_rms", slicer_noise);
    print("jitter_ps_rms", jitter);
    print("trained", (bus_read(REG_STATUS) & STATUS_TRAINED) ? 1 : 0);
    print("select_faults", harness::bench("select_faults"));
    print("line_faults", harness::model("line_faults"));

    // margins left at the far end of the sweep, by the training's own bisection at the trained codes
    train_begin();
    print("end_early_steps", train_margin(-1));
    print("end_late_steps", train_margin(+1));
    return 0;
}

// Each data slicer's levels in the eye just taken, and its threshold at the trims it has now
void print_slicer_levels()
{
    for (int slicer = 0; slicer < 4; slicer++) {
        double lowest_one = 0, highest_zero = 0, mean = 0;
        if (model_eye_slicer(slicer, &lowest_one, &highest_zero, &mean) == 0)
            harness::fail("data slicer " + std::to_string(slicer) + " saw no ones or no zeros of the compared bits");
        std::string name = "model_d" + std::to_string(slicer);
        print(name + "_lowest_one_mv", lowest_one);
        print(name + "_highest_zero_mv", highest_zero);
        print(name + "_mean_mv", mean);
        print(name + "_threshold_mv", model_threshold(slicer));
    }
}

// Training, then a segment at 0 ppm from the lane bench's data phase, then the lane's eye
int lane_mode()
{
    if (harness::plusarg("data_start_ps", "").empty()) harness::fail("lane mode needs +data_start_ps");
    train_result result{};
    if (!bring_up(result, harness::plusarg("trace", ""))) harness::fail("the lane did not train");

    double start_ps = harness::plusarg_real("data_start_ps", 0.0);
    harness::in_model();
    model_align(start_ps);

    // The bang-bang loop never settles, so the edge code is averaged over the segment's last
    // words, read each word from the bench's monitor because a bus read takes several words.
    // A word is two cycles of clk.
    double word_us = 2e6 / harness::clk_hz();
    wait_us(LANE_SETTLE_US - LANE_WORDS * word_us);
    std::vector<int> edges;
    for (int word = 0; word < LANE_WORDS; word++) {
        wait_us(word_us);
        edges.push_back(harness::bench("edge_code"));
    }
    int edge_code = modes::circular_mean(edges);

    // the data code as the loop filter forms it from the edge code
    uint32_t codes = bus_read(REG_CODES);
    int offset = (int)CDR_OFFSET_OF(bus_read(REG_CDR));
    int data_code = (edge_code + offset) % modes::CODE_STEPS;
    print_codes();
    print("settled_data_code", data_code);
    print("settled_edge_code", edge_code);
    print("settled_code_span", modes::unwrapped_span(edges));

    // a flag raised by the handover would otherwise pass unseen into a signed-off lane
    uint32_t flags = STATUS_FLAGS(bus_read(REG_STATUS));
    print("err_flags", flags);
    if (flags) harness::fail("error flags raised at the handover: " + flag_names(flags));

    double eye_mv = 0, sampling_ps = 0;
    harness::in_model();
    if (model_eye(start_ps, CODES_CTLE(codes), CODES_VGA(codes), data_code, &eye_mv, &sampling_ps) == 0)
        harness::fail("no data-slicer instant fell on the lane's compared bits");
    print("model_eye_height_mv", eye_mv);
    print("model_sampling_ps", sampling_ps);
    print_slicer_levels();
    print("select_faults", harness::bench("select_faults"));
    print("line_faults", harness::model("line_faults"));
    return 0;
}

// a whole-number plusarg within 0..highest; a missing one is an error, never a default
int code_plusarg(const std::string& name, int highest)
{
    if (harness::plusarg(name, "").empty()) harness::fail("eye mode needs +" + name);
    double value = harness::plusarg_real(name, 0.0);
    if (value < 0 || value > highest || value != std::floor(value))
        harness::fail("+" + name + " must be a whole number from 0 to " + std::to_string(highest));
    return (int)value;
}

// The lane bench's pattern at given codes, without training, noise or jitter
int eye_mode()
{
    int ctle = code_plusarg("ctle", 15);
    int vga = code_plusarg("vga", 7);
    int data_code = code_plusarg("data_code", 127);
    if (harness::plusarg("data_start_ps", "").empty()) harness::fail("eye mode needs +data_start_ps");
    double start_ps = harness::plusarg_real("data_start_ps", 0.0);

    double eye_mv = 0, sampling_ps = 0;
    harness::in_model();
    int samples = model_eye(start_ps, ctle, vga, data_code, &eye_mv, &sampling_ps);
    if (samples == 0) harness::fail("no data-slicer instant fell on the lane's compared bits");
    print("ctle_code", ctle);
    print("vga_code", vga);
    print("data_code", data_code);
    print("model_samples", samples);
    print("model_eye_height_mv", eye_mv);
    print("model_sampling_ps", sampling_ps);
    print_slicer_levels();
    return 0;
}

}  // namespace

// Reset, bring-up and training; true when the lane ends trained
bool bring_up(train_result& result, const std::string& trace_path)
{
    FILE* trace = nullptr;
    if (!trace_path.empty() && !(trace = std::fopen(trace_path.c_str(), "w")))
        harness::fail("cannot write " + trace_path);

    harness::reset();
    wait_us(0.2);
    if (bus_read(REG_ID) != ID_VALUE) harness::fail("ID register does not read back");
    bool requested = train_wait_request(1000);
    if (requested) train_lane(&result, trace);
    if (trace) std::fclose(trace);
    if (!requested) return false;

    for (int poll = 0; poll < 200; poll++) {
        uint32_t status = bus_read(REG_STATUS);
        if (status & STATUS_TRAINED) return true;
        if (STATUS_STATE(status) == STATE_FAILED) return false;
        wait_us(1.0);
    }
    return false;
}

namespace modes {

uint64_t cycle_limit(const std::string& mode)
{
    constexpr uint64_t PER_US = 157;
    if (mode == "train") return 3000 * PER_US;
    if (mode == "soak") return 6000 * PER_US;
    if (mode == "lane") return 3000 * PER_US;
    if (mode == "eye") return 10 * PER_US;
    if (mode == "cases" || mode.rfind("case:", 0) == 0) return cases::cycle_limit(mode);
    return 0;
}

int run(const std::string& mode)
{
    if (mode == "train") return train_mode();
    if (mode == "soak") return soak_mode();
    if (mode == "lane") return lane_mode();
    if (mode == "eye") return eye_mode();
    return cases::run(mode);
}

}  // namespace modes
