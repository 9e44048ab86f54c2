// Logic bench cases around the lane model
#ifndef PIRO_CASES_H
#define PIRO_CASES_H

#include <cstdint>
#include <string>

#include "train.h"

// reset, bring-up and training; true when the lane ends trained
bool bring_up(train_result& result, const std::string& trace_path);

namespace cases {

uint64_t cycle_limit(const std::string& mode);
int run(const std::string& mode);

}  // namespace cases

#endif
