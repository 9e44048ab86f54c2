// Simulator modes and the logic bench cases
#ifndef PIRO_MODES_H
#define PIRO_MODES_H

#include <cstdint>
#include <string>

namespace modes {

// clk cycles a mode may run before it fails; 0 for an unknown mode
uint64_t cycle_limit(const std::string& mode);

// runs a mode; 0 when it ran, whatever its figures
int run(const std::string& mode);

}  // namespace modes

#endif
