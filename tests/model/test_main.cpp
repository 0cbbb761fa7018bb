// ==============================================================================
// test_main.cpp    Runner of the pelmodel known-answer tests
// ==============================================================================

#include "check.hpp"

#include <cmath>
#include <cstdio>
#include <exception>
#include <sys/stat.h>

void test_tables(Check& check);
void test_loop(Check& check);
void test_gain(Check& check);
void test_jitter(Check& check);
void test_cli(Check& check);

// ---- Runner ------------------------------------------------------------------

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    std::string work  = argc > 2 ? argv[2] : "build/test/model";
    mkdir(work.c_str(), 0755);

    const std::pair<const char*, void (*)(Check&)> suites[] = {
        {"tables", test_tables}, {"loop", test_loop}, {"gain", test_gain},
        {"jitter", test_jitter}, {"cli", test_cli},
    };

    // An exception that escapes a suite counts as one failure, and the
    // remaining suites still run.
    Check check(cases, work);
    for (const auto& suite : suites) {
        try {
            suite.second(check);
        } catch (const std::exception& error) {
            std::string name = std::string(suite.first) + " suite ran to its end: "
                             + error.what();
            check.truth(name.c_str(), false);
        }
    }

    std::printf("%d passed, %d failed\n", check.passed(), check.failed());
    return check.failed() == 0 ? 0 : 1;
}
