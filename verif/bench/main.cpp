// Verilator main of the logic and lane model: time, clocks, bus and modes
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <memory>
#include <string>

#include "Vpiro_bench.h"
#include "verilated.h"

#include "bus.h"
#include "harness.h"
#include "modes.h"

namespace {

constexpr uint64_t PCLK_HALF_PS = 10000;  // 50 MHz APB clock
constexpr int BUS_CYCLE_LIMIT = 2000;     // pclk cycles a transfer may take

std::unique_ptr<VerilatedContext> context;
std::unique_ptr<Vpiro_bench> top;
uint64_t time_ps = 0;
uint64_t ck_half_ps = 0;  // word tick, 16 bits a cycle at the model's bit rate
uint64_t next_ck = 0;
uint64_t next_pclk = PCLK_HALF_PS;
uint64_t limit_ps = 0;
svScope model_scope;
svScope bench_scope;
harness::Watcher watcher;

void step()
{
    uint64_t next = next_ck < next_pclk ? next_ck : next_pclk;
    time_ps = next;
    context->time(time_ps);
    if (next_ck == next) {
        top->ck = !top->ck;
        next_ck += ck_half_ps;
    }
    if (next_pclk == next) {
        top->pclk = !top->pclk;
        next_pclk += PCLK_HALF_PS;
    }
    top->eval();
    if (time_ps > limit_ps) harness::fail("the run reached its cycle limit");
    if (context->gotFinish()) harness::fail("the simulation stopped");
}

void run_to(uint64_t stop_ps)
{
    while (time_ps < stop_ps) step();
}

void bus_transfer(int write, uint32_t address, uint32_t value)
{
    harness::in_bench();
    bench_bus_start(write, (int)address, (int)value);
    for (int half = 0; half < 2 * BUS_CYCLE_LIMIT; half++) {
        run_to(time_ps + PCLK_HALF_PS);
        harness::in_bench();
        if (!bench_bus_busy()) return;
    }
    harness::fail("an APB transfer did not finish");
}

}  // namespace

extern "C" void bus_write(uint32_t address, uint32_t value)
{
    bus_transfer(1, address, value);
    if (watcher) watcher(true, address, value);
}

extern "C" uint32_t bus_read(uint32_t address)
{
    bus_transfer(0, address, 0);
    harness::in_bench();
    uint32_t value = (uint32_t)bench_bus_data();
    if (watcher) watcher(false, address, value);
    return value;
}

extern "C" void wait_us(double time_us)
{
    harness::run_us(time_us);
}

namespace harness {

uint64_t now_ps()
{
    return time_ps;
}

double clk_hz()
{
    return 1e12 / (2.0 * ck_half_ps);
}

void fail(const std::string& message)
{
    std::fprintf(stderr, "error: %s at %.3f us\n", message.c_str(), time_ps * 1e-6);
    std::fflush(stdout);
    std::exit(1);
}

void run_us(double time_us)
{
    run_to(time_ps + (uint64_t)std::llround(time_us * 1e6));
}

void reset(double hold_us)
{
    top->rst_n = 0;
    run_us(hold_us);
    top->rst_n = 1;
    top->eval();
}

void in_model()
{
    svSetScope(model_scope);
}

void in_bench()
{
    svSetScope(bench_scope);
}

double model(const char* name)
{
    in_model();
    double value = model_figure(name);
    if (std::isnan(value)) fail(std::string("the model has no figure ") + name);
    return value;
}

int bench(const char* name)
{
    in_bench();
    int value = bench_figure(name);
    if (value < 0) fail(std::string("the bench has no figure ") + name);
    return value;
}

std::string plusarg(const std::string& name, const std::string& fallback)
{
    const char* match = context->commandArgsPlusMatch((name + "=").c_str());
    if (!match || !*match) return fallback;
    return std::string(match).substr(name.size() + 2);
}

double plusarg_real(const std::string& name, double fallback)
{
    std::string text = plusarg(name, "");
    if (text.empty()) return fallback;
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end) fail("+" + name + " is not a number: " + text);
    return value;
}

void print(const std::string& name, double value)
{
    std::printf("%s = %.10g\n", name.c_str(), value);
    std::fflush(stdout);
}

void watch(Watcher next)
{
    watcher = std::move(next);
}

}  // namespace harness

int main(int argc, char** argv)
{
    context = std::make_unique<VerilatedContext>();
    context->commandArgs(argc, argv);
    top = std::make_unique<Vpiro_bench>(context.get(), "TOP");

    // numbers the model also reads through $value$plusargs, which takes a bad one silently
    for (const char* name : {"seed", "ppm", "iph_pp", "iph_avg", "bit_rate", "data_start_ps"})
        harness::plusarg_real(name, 0.0);

    std::string mode = harness::plusarg("mode", "");
    if (mode.empty()) harness::fail("no +mode=train|soak|lane|case:NAME|cases");
    if (modes::cycle_limit(mode) == 0) harness::fail("unknown mode " + mode);

    top->ck = 0;
    top->pclk = 0;
    top->rst_n = 0;
    top->eval();
    model_scope = svGetScopeFromName("TOP.piro_bench.lane");
    bench_scope = svGetScopeFromName("TOP.piro_bench");
    if (!model_scope || !bench_scope) harness::fail("no DPI scope for the bench or the model");

    ck_half_ps = (uint64_t)std::llround(8e12 / harness::model("bit_rate"));
    next_ck = ck_half_ps;
    limit_ps = modes::cycle_limit(mode) * 2 * ck_half_ps;

    int status = modes::run(mode);
    top->final();
    return status;
}
