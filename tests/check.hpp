#pragma once

#include <cmath>
#include <cstdio>
#include <string>

// CHECKS
// Counted checks shared by the measurement and model tests; a failure prints its line
namespace checks {

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& what, int line)
{
    if (ok) {
        ++passed;
        return;
    }
    ++failed;
    std::printf("FAIL line %d: %s\n", line, what.c_str());
}

inline void check_near(double value, double expected, double tolerance, const char* what, int line)
{
    char text[256];
    std::snprintf(text, sizeof text, "%s = %.12g, expected %.12g +- %.3g", what, value, expected,
                  tolerance);
    check(std::fabs(value - expected) <= tolerance, text, line);
}

}  // namespace checks

#define CHECK(condition) checks::check((condition), #condition, __LINE__)
#define CHECK_NEAR(value, expected, tolerance) \
    checks::check_near((value), (expected), (tolerance), #value, __LINE__)
