// ==============================================================================
// test_main.cpp    Runner of the pelmeas known-answer tests
// ==============================================================================

#include "check.hpp"
#include "cli.hpp"

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <sstream>
#include <sys/stat.h>

void test_table(Check& check);
void test_waveform(Check& check);
void test_line(Check& check);
void test_pump(Check& check);
void test_loop(Check& check);
void test_cli(Check& check);

// ---- Command runs ------------------------------------------------------------

Outcome run_command(const std::vector<std::string>& words)
{
    std::vector<const char*> argv{"pelmeas"};
    for (const std::string& word : words)
        argv.push_back(word.c_str());
    std::ostringstream out, err;

    Outcome outcome;
    outcome.status = run_pelmeas(static_cast<int>(argv.size()), argv.data(), out, err);
    outcome.out    = out.str();
    outcome.err    = err.str();

    std::istringstream lines(outcome.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        if (equals == 0 || equals == std::string::npos || line.find(' ') != equals) {
            outcome.well_formed = false;
            continue;
        }
        char* end = nullptr;
        double value = std::strtod(line.c_str() + equals + 3, &end);
        if (end == line.c_str() + equals + 3 || *end != '\0') {
            outcome.well_formed = false;
            continue;
        }
        outcome.figures[line.substr(0, equals)] = value;
    }
    return outcome;
}

// ---- Runner ------------------------------------------------------------------

int main(int argc, char** argv)
{
    std::string cases = argc > 1 ? argv[1] : "tests/cases";
    std::string work  = argc > 2 ? argv[2] : "build/test";
    mkdir(work.c_str(), 0755);

    const std::pair<const char*, void (*)(Check&)> suites[] = {
        {"table", test_table}, {"waveform", test_waveform}, {"line", test_line},
        {"pump", test_pump},   {"loop", test_loop},         {"cli", test_cli},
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
