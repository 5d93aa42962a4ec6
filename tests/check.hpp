#pragma once

#include <cmath>
#include <cstdio>
#include <string>

namespace vesband_test {

inline int passed = 0;
inline int failed = 0;

inline void check(bool ok, const std::string& name)
{
    if (ok) {
        ++passed;
    } else {
        ++failed;
        std::printf("FAIL %s\n", name.c_str());
    }
}

inline void near(double got, double want, double tolerance, const std::string& name)
{
    bool ok = std::fabs(got - want) <= tolerance;
    if (!ok)
        std::printf("  %s: got %.12g, want %.12g\n", name.c_str(), got, want);
    check(ok, name);
}

inline int summary()
{
    std::printf("%d passed, %d failed\n", passed, failed);
    return failed ? 1 : 0;
}

}
