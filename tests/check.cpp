// ==============================================================================
// check.cpp    Checks shared by the known-answer test runners
// ==============================================================================

#include "check.hpp"

#include <cmath>
#include <cstdio>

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
