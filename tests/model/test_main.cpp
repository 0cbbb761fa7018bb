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

// ---- Check -------------------------------------------------------------------

namespace {

std::string text(double value)
{
    char buffer[40];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

}  // namespace

Check::Check(const std::string& cases, const std::string& work) : cases_(cases), work_(work) {}

void Check::near(const char* name, double actual, double expected, double tolerance)
{
    bool good = std::fabs(actual - expected) <= tolerance;
    record(name, good, "got " + text(actual) + ", expected " + text(expected)
                           + " within " + text(tolerance));
}

void Check::equal(const char* name, long actual, long expected)
{
    record(name, actual == expected,
           "got " + std::to_string(actual) + ", expected " + std::to_string(expected));
}

void Check::truth(const char* name, bool condition)
{
    record(name, condition, "condition false");
}

std::string Check::case_path(const std::string& file) const
{
    return cases_ + "/" + file;
}

std::string Check::work_path(const std::string& file) const
{
    return work_ + "/" + file;
}

void Check::record(const char* name, bool good, const std::string& detail)
{
    if (good) {
        ++passed_;
        return;
    }
    ++failed_;
    std::printf("FAIL %s: %s\n", name, detail.c_str());
}

void Check::failure_message(const char* name, const std::string& message,
                            const char* fragment)
{
    record(name, message.find(fragment) != std::string::npos,
           "message '" + message + "' lacks '" + fragment + "'");
}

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
