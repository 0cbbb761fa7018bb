// ==============================================================================
// test_bands.cpp    Band search on tables with bands of one row
// ==============================================================================

#include "check.hpp"

#include "cli.hpp"
#include "tables.hpp"

#include <algorithm>
#include <climits>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <sys/wait.h>
#include <unistd.h>

namespace {

constexpr double band0_hz  = 1.6e9;
constexpr double band_step = 1.095;

struct Run {
    int                           status = -1;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;
};

// pelmodel beside this runner, which the Makefile builds before it runs the
// tests; the Verilated controller lives there alone
std::string model_path()
{
    char path[PATH_MAX];
    ssize_t length = readlink("/proc/self/exe", path, sizeof path - 1);
    if (length <= 0)
        return "";
    std::string self(path, length);
    return self.substr(0, self.rfind('/') + 1) + "pelmodel";
}

std::string contents(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

Run run(const Check& check, const std::string& name, const std::vector<std::string>& words)
{
    Run result;
    std::string out = check.work_path(name + ".out"), err = check.work_path(name + ".err");
    std::string command = "'" + model_path() + "'";
    for (const std::string& word : words)
        command += " '" + word + "'";
    command += " > '" + out + "' 2> '" + err + "'";
    int status = std::system(command.c_str());
    result.status = WIFEXITED(status) ? WEXITSTATUS(status) : -1;
    result.out = contents(out);
    result.err = contents(err);

    std::istringstream lines(result.out);
    std::string line, name_part, equals;
    double value = 0;
    while (std::getline(lines, line)) {
        std::istringstream fields(line);
        if (fields >> name_part >> equals >> value && equals == "=")
            result.figures[name_part] = value;
    }
    return result;
}

bool holds(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

// The search's rule on counts of tc over 64 reference cycles at N = 10: the
// code nearest the target of 6.4 N, the slower one on a tie
int rule_band(int ratio)
{
    double target = 6.4 * ratio;
    int best = 0;
    for (int band = 1; band < model_bands; ++band) {
        double count = 64 * 4e-9 * band0_hz * std::pow(band_step, band) / 10;
        double best_count = 64 * 4e-9 * band0_hz * std::pow(band_step, best) / 10;
        if (std::fabs(count - target) < std::fabs(best_count - target))
            best = band;
    }
    return best;
}

// Rows of the synthetic table, full for the bands listed and at vdd/2 alone
// for the rest
void write_partial(const std::string& from, const std::string& to, const std::vector<int>& full)
{
    std::ifstream input(from);
    std::ofstream output(to);
    std::string text;
    while (std::getline(input, text)) {
        std::istringstream fields(text);
        double band = -1, vctrl = -1;
        if (!(fields >> band >> vctrl)) {
            output << text << "\n";
            continue;
        }
        bool whole = std::find(full.begin(), full.end(), int(band)) != full.end();
        if (whole || std::fabs(vctrl - 0.35) < 1e-9)
            output << text << "\n";
    }
}

}  // namespace

void test_bands(Check& check)
{
    check.truth("pelmodel beside the test runner", access(model_path().c_str(), X_OK) == 0);

    // ---- Tables ------------------------------------------------------------------
    const std::string line = check.work_path("bands_line.dat");
    const std::string pump = check.work_path("bands_pump.dat");
    std::vector<const char*> argv{"pelmodel", "tables", "--line", line.c_str(), "--pump", pump.c_str()};
    std::ostringstream quiet;
    check.equal("bands tables status",
                run_pelmodel(static_cast<int>(argv.size()), argv.data(), quiet, quiet), 0);

    const std::vector<int> searched{rule_band(10), rule_band(12), rule_band(14), rule_band(16),
                                    rule_band(18)};
    check.truth("rule's bands on the synthetic line",
                searched == std::vector<int>({5, 7, 9, 10, 11}));
    const std::string one_full = check.work_path("bands_one_full.dat");
    const std::string merged   = check.work_path("bands_merged.dat");
    write_partial(line, one_full, {5});
    write_partial(line, merged, searched);

    const std::vector<std::string> scalars{"--pump", pump, "--vdd", "0.7", "--cloop", "0.69e-12",
                                           "--leakage", "1e-11", "--bias-start", "1e-7"};
    auto with = [&](std::vector<std::string> words, const std::string& table) {
        words.push_back("--line");
        words.push_back(table);
        words.insert(words.end(), scalars.begin(), scalars.end());
        return words;
    };

    // ---- Search over one full band and bands of one row -------------------------
    Run partial = run(check, "bands_one_full", with({"bands"}, one_full));
    check.equal("bands status on one full band", partial.status, 0);
    check.truth("bands stderr quiet", partial.err.empty());
    for (int code = 0; code < ratio_codes; ++code) {
        std::string name = "band_searched_n" + std::to_string(ratio_of_code(code));
        check.truth(("bands prints " + name).c_str(), partial.figures.count(name) == 1);
        check.equal(("bands " + name + " is the rule's").c_str(), long(partial.figures[name]),
                    searched[code]);
    }
    Run full = run(check, "bands_full", with({"bands"}, line));
    check.equal("bands status on the full table", full.status, 0);
    for (const auto& [name, value] : full.figures)
        if (name.rfind("band_searched_", 0) == 0)
            check.near(("full table's " + name).c_str(), partial.figures[name], value, 0);

    // ---- Close and figures in a band of one row --------------------------------
    Run close = run(check, "bands_close", with({"close", "--ratio", "12", "--band", "7"}, one_full));
    check.equal("close in a band of one row status", close.status, 2);
    check.truth("close in a band of one row names it",
                holds(close.err, "band 7 holds vctrl 0.35 V alone"));
    check.truth("close in a band of one row prints no figure", close.out.empty());
    Run own = run(check, "bands_close_full", with({"close", "--ratio", "10", "--band", "5"}, one_full));
    check.equal("close in the full band status", own.status, 0);

    Run figures = run(check, "bands_figures_one_full", with({"figures"}, one_full));
    check.equal("figures with searched bands of one row status", figures.status, 2);
    check.truth("figures names the band of one row that closes",
                holds(figures.err, "the loop closes at N = 12 in band 7"));

    // Bands of one row that only the search visits leave every figure as the
    // full table gives it
    Run whole = run(check, "bands_figures_full", with({"figures"}, line));
    Run part  = run(check, "bands_figures_merged", with({"figures"}, merged));
    check.equal("figures status on the full table", whole.status, 0);
    check.equal("figures status on the merged table", part.status, 0);
    check.truth("figures prints relock and bandwidth",
                whole.figures.count("relock_ns") && whole.figures.count("bw_min_mhz"));
    bool same = whole.figures.size() == part.figures.size();
    for (const auto& [name, value] : whole.figures)
        if (name != "cpu_s" && (!part.figures.count(name) || part.figures[name] != value))
            same = false;
    check.truth("merged table's figures are the full table's", same);

    Run gain = run(check, "bands_gain", with({"gain", "--ratio", "12", "--band", "7"}, merged));
    check.equal("gain in a full band of the merged table", gain.status, 0);
    Run slope = run(check, "bands_gain_one_row", with({"gain", "--ratio", "12", "--band", "8"}, merged));
    check.equal("gain in a band of one row status", slope.status, 2);
    check.truth("gain in a band of one row names it", holds(slope.err, "band 8 holds vctrl 0.35 V alone"));

    // ---- Garbled and missing input --------------------------------------------
    const std::string garbled = check.work_path("bands_garbled.dat");
    {
        std::string text = contents(one_full);
        std::size_t at = text.find("\n 8.000000000000e+00  3.5");
        if (at != std::string::npos)
            text.replace(text.find("e-10", at), 4, "x-10");
        std::ofstream(garbled) << text;
        check.truth("garbled table differs", text != contents(one_full));
    }
    Run bad = run(check, "bands_garbled", with({"bands"}, garbled));
    check.equal("bands on a garbled table status", bad.status, 2);
    check.truth("bands on a garbled table says why", holds(bad.err, "is not a finite number"));
    check.truth("bands on a garbled table prints no band", bad.out.empty());

    const std::string short_table = check.work_path("bands_short.dat");
    write_partial(line, short_table, {5});
    {
        std::string text = contents(short_table);
        std::size_t at = text.find("\n 1.300000000000e+01");
        text.erase(at, text.find('\n', at + 1) - at);
        std::ofstream(short_table) << text;
    }
    Run missing = run(check, "bands_missing", with({"bands"}, short_table));
    check.equal("bands with a band missing status", missing.status, 2);
    check.truth("bands with a band missing names it", holds(missing.err, "band 13 is missing"));
    Run no_table = run(check, "bands_no_table", with({"bands"}, check.work_path("no_such_line.dat")));
    check.equal("bands without a table status", no_table.status, 2);
}
