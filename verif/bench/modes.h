// Simulator modes and the logic bench cases
#ifndef PIRO_MODES_H
#define PIRO_MODES_H

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <string>
#include <vector>

namespace modes {

// clk cycles a mode may run before it fails; 0 for an unknown mode
uint64_t cycle_limit(const std::string& mode);

// runs a mode; 0 when it ran, whatever its figures
int run(const std::string& mode);

// Interpolator codes sit on a circle of 128 steps, so a loop dithering across the
// 127-to-0 wrap must be averaged as angles and measured after unwrapping.
constexpr int CODE_STEPS = 128;

// mean of codes taken around the circle, rounded to a code in 0..127
inline int circular_mean(const std::vector<int>& codes)
{
    const double turn = 2 * std::acos(-1.0);
    double sine = 0, cosine = 0;
    for (int code : codes) {
        double angle = turn * code / CODE_STEPS;
        sine += std::sin(angle);
        cosine += std::cos(angle);
    }
    double mean = std::atan2(sine, cosine) / turn * CODE_STEPS;
    return ((int)std::lround(mean) % CODE_STEPS + CODE_STEPS) % CODE_STEPS;
}

// largest minus smallest code once each step is taken the short way round the circle
inline int unwrapped_span(const std::vector<int>& codes)
{
    if (codes.empty()) return 0;
    int position = 0, low = 0, high = 0;
    for (size_t index = 1; index < codes.size(); index++) {
        int step = ((codes[index] - codes[index - 1]) % CODE_STEPS + CODE_STEPS + CODE_STEPS / 2) % CODE_STEPS
                   - CODE_STEPS / 2;
        position += step;
        low = std::min(low, position);
        high = std::max(high, position);
    }
    return high - low;
}

}  // namespace modes

#endif
