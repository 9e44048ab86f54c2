#include "cases.h"
namespace cases {
uint64_t cycle_limit(const std::string& mode) { return 0; }
int run(const std::string& mode) { return 1; }
}
