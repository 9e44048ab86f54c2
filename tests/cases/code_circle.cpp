// Circular mean and unwrapped span of interpolator codes; prints one line a case
#include <cstdio>
#include <vector>

#include "modes.h"

int main()
{
    struct Case {
        const char* name;
        std::vector<int> codes;
    };
    const Case cases[] = {
        {"steady", {40, 40, 40, 40}},
        {"dither", {38, 41, 44, 41, 38, 41, 44, 41}},
        {"wrap", {125, 126, 127, 0, 1, 2, 3, 2, 1, 0, 127}},
        {"wrap_low", {126, 127, 0, 127, 126, 127, 0, 127}},
        {"wrap_high", {0, 1, 0, 127, 0, 1, 0, 127, 0, 1}},
        {"walk", {120, 124, 0, 4, 8, 12}},
    };
    for (const Case& item : cases)
        std::printf("%s %d %d\n", item.name, modes::circular_mean(item.codes), modes::unwrapped_span(item.codes));
    return 0;
}
