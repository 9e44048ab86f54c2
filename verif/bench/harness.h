// Simulation control shared by the modes and the bench cases
#ifndef PIRO_HARNESS_H
#define PIRO_HARNESS_H

#include <cstdint>
#include <functional>
#include <string>

#include "svdpi.h"

extern "C" {
// lane model
void model_set_ppm(double value);
void model_align(double start_ps);
void model_set_pattern(int kind);
void model_set_sweep(double s);
void model_set_current(double pp_ua, double avg_ua);
void model_shift_offset(int slicer, double mv);
void model_set_noise(double noise_mv, double jitter_ps);
void model_set_ctle_skew(int code, double ps);
void model_set_steps(double trim_mv, double slice_mv);
void model_set_ctle_clip(int code, double mv);
double model_threshold(int slicer);
double model_figure(const char* name);
int model_eye(double start_ps, int ctle, int vga, int data_code, double* eye_mv, double* sampling_ps);
int model_eye_slicer(int slicer, double* lowest_one_mv, double* highest_zero_mv, double* mean_mv);

// bench top
void bench_bus_start(int write, int address, int value);
int bench_bus_busy();
int bench_bus_data();
int bench_figure(const char* name);
void bench_code_window();
}

namespace harness {

// time and reset
uint64_t now_ps();
double clk_hz();
void reset(double hold_us = 0.1);
void run_us(double time_us);
void fail(const std::string& message);

// scopes of the DPI exports
void in_model();
void in_bench();

double model(const char* name);
int bench(const char* name);

// plusargs
std::string plusarg(const std::string& name, const std::string& fallback);
double plusarg_real(const std::string& name, double fallback);

void print(const std::string& name, double value);

// called after every register transfer with its address and value, until cleared with nullptr
using Watcher = std::function<void(bool write, uint32_t address, uint32_t value)>;
void watch(Watcher watcher);

}  // namespace harness

#endif
