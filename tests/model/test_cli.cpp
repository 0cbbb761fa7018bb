// ==============================================================================
// test_cli.cpp    Tests of the pelmodel command line
// ==============================================================================

#include "check.hpp"

#include "cli.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace {

struct Run {
    int                           status = 0;
    std::string                   out;
    std::string                   err;
    std::map<std::string, double> figures;
    bool                          well_formed = true;
};

Run run(const std::vector<std::string>& words)
{
    std::vector<const char*> argv{"pelmodel"};
    for (const std::string& word : words)
        argv.push_back(word.c_str());
    std::ostringstream out, err;

    Run result;
    result.status = run_pelmodel(static_cast<int>(argv.size()), argv.data(), out, err);
    result.out = out.str();
    result.err = err.str();

    std::istringstream lines(result.out);
    std::string line;
    while (std::getline(lines, line)) {
        std::size_t equals = line.find(" = ");
        char* end = nullptr;
        double value = equals == std::string::npos ? 0 : std::strtod(line.c_str() + equals + 3, &end);
        if (equals == std::string::npos || line.find(' ') != equals || *end != '\0') {
            result.well_formed = false;
            continue;
        }
        result.figures[line.substr(0, equals)] = value;
    }
    return result;
}

bool holds(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

std::string contents(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

void write_text(const std::string& path, const std::string& text)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

}  // namespace

void test_bands(Check& check);

void test_cli(Check& check)
{
    const std::string line = check.work_path("line.dat");
    const std::string pump = check.work_path("pump.dat");
    const std::string slow = check.work_path("line_slow.dat");

    // ---- Synthetic tables, and the project's cases made from them ---------------
    Run tables = run({"tables", "--line", line, "--pump", pump});
    check.equal("tables status", tables.status, 0);
    check.truth("case line table is the generator's",
                contents(line) == contents(check.case_path("model_line.dat")));
    check.truth("case pump table is the generator's",
                contents(pump) == contents(check.case_path("model_pump.dat")));
    Run shifted = run({"tables", "--line", slow, "--pump", check.work_path("unused.dat"),
                       "--band0-hz", "0.2e9"});
    check.equal("shifted tables status", shifted.status, 0);
    check.truth("case shifted line table is the generator's",
                contents(slow) == contents(check.case_path("model_line_slow.dat")));

    const std::vector<std::string> model{"--line", line, "--pump", pump, "--vdd", "0.7",
                                         "--cloop", "0.69e-12", "--leakage", "0"};
    auto with = [&](std::vector<std::string> words, const std::vector<std::string>& more) {
        words.insert(words.end(), model.begin(), model.end());
        words.insert(words.end(), more.begin(), more.end());
        return words;
    };

    // ---- Gain of the synthetic line --------------------------------------------
    // Band 10 runs at 1.6 GHz 1.095^10 = 3.97 GHz at 0.35 V, so N = 16 locks
    // near 0.35 V with k_line near 1.3 /V.
    Run gain = run(with({"gain"}, {"--ratio", "16", "--band", "10"}));
    check.equal("gain status", gain.status, 0);
    check.truth("gain stdout well formed", gain.well_formed);
    double vlock = 0.35 + std::log(4e9 / (1.6e9 * std::pow(1.095, 10))) / 1.3;
    check.near("gain lock vctrl", gain.figures["vctrl_lock_v"], vlock, 2e-4);
    check.near("gain kline", gain.figures["kline_per_v"], 1.3, 0.01);
    check.near("gain icp", gain.figures["icp_ua"], 40, 1e-6);
    check.near("gain", gain.figures["gain"], 0.3014, 0.004);

    // ---- Step ---------------------------------------------------------------------
    Run step = run(with({"step"}, {"--ratio", "16", "--band", "10", "--error-ps", "30",
                                   "--kind", "frequency"}));
    check.equal("step status", step.status, 0);
    check.truth("step stdout well formed", step.well_formed);
    check.truth("step prints ten errors", step.figures.count("error_ps_10") == 1
                                          && step.figures.count("error_ps_11") == 0);
    check.near("step first error", step.figures["error_ps_1"], 30, 0.05);
    check.near("step second error", step.figures["error_ps_2"] / step.figures["error_ps_1"],
               1 - step.figures["gain_static"], 0.01);
    check.near("step static gain is the gain command's", step.figures["gain_static"],
               gain.figures["gain"], 1e-9);
    check.truth("frequency step prints no own gain", step.figures.count("gain_own") == 0);
    check.truth("step prints no plain gain", step.figures.count("gain") == 0);
    check.truth("step stderr quiet", step.err.empty());

    // The same step given by its start vctrl, from a table of band 10 alone
    const std::string band10 = check.work_path("band10_line.dat");
    {
        std::ifstream full(line);
        std::ofstream part(band10);
        std::string text;
        while (std::getline(full, text)) {
            std::istringstream fields(text);
            double band = -1;
            if (!(fields >> band) || band == 10)
                part << text << "\n";
        }
    }
    std::string start = format_number(step.figures["vctrl_start_v"]);
    std::vector<std::string> by_vctrl = with({"step"}, {"--ratio", "16", "--band", "10", "--kind",
                                                        "frequency", "--vctrl-start", start});
    by_vctrl[2] = band10;
    Run given = run(by_vctrl);
    check.equal("step by vctrl status", given.status, 0);
    check.near("step by vctrl first error", given.figures["error_ps_1"], 30, 0.05);
    check.near("step by vctrl second error", given.figures["error_ps_2"], step.figures["error_ps_2"], 0.01);
    Run vctrl_phase = run(with({"step"}, {"--ratio", "16", "--band", "10", "--vctrl-start", "0.3"}));
    check.equal("step by vctrl needs frequency", vctrl_phase.status, 2);
    Run vctrl_high = run(with({"step"}, {"--ratio", "16", "--band", "10", "--kind", "frequency",
                                         "--vctrl-start", "0.8"}));
    check.equal("step by vctrl above vdd", vctrl_high.status, 2);

    Run late = run(with({"step"}, {"--ratio", "16", "--band", "10", "--error-ps=-30",
                                   "--cycles", "3"}));
    check.equal("phase step status", late.status, 0);
    check.near("phase step first error", late.figures["error_ps_1"], -30, 0.05);
    check.truth("phase step changes sign", late.figures["error_ps_2"] > 0);
    check.truth("phase step three errors", late.figures.count("error_ps_3") == 1
                                           && late.figures.count("error_ps_4") == 0);
    check.near("phase step own gain", late.figures["gain_own"],
               -late.figures["error_ps_2"] / late.figures["error_ps_1"], 1e-5);

    // ---- Step and gain without a carry, as before it was modelled -----------------
    // Figures of the synthetic table at N = 18 and band 11 from the model
    // before the carry, the offsets and the own gain were added
    struct Known {
        const char* error_ps;
        double      first;
        double      second;
        double      third;
    };
    for (Known known : {Known{"30", 29.9666, -9.03004, -6.33314},
                        Known{"-30", -30, 9.07165, 6.33376}}) {
        for (bool zero : {false, true}) {
            std::vector<std::string> more{"--ratio", "18", "--band", "11", "--error-ps",
                                          known.error_ps, "--cycles", "3"};
            if (zero)
                more.insert(more.end(), {"--carry", "0"});
            Run old = run(with({"step"}, more));
            std::string name = std::string("step of ") + known.error_ps + " ps"
                             + (zero ? " with --carry 0" : "") + " as before";
            check.equal((name + " status").c_str(), old.status, 0);
            check.near((name + " first").c_str(), old.figures["error_ps_1"], known.first, 1e-4);
            check.near((name + " second").c_str(), old.figures["error_ps_2"], known.second, 1e-4);
            check.near((name + " third").c_str(), old.figures["error_ps_3"], known.third, 1e-4);
            check.near((name + " static gain").c_str(), old.figures["gain_static"], 0.301379, 1e-6);
        }
    }
    Run old_gain = run(with({"gain"}, {"--ratio", "18", "--band", "11"}));
    check.near("bandwidth without a carry as before", old_gain.figures["bw_mhz"], 14.2701, 1e-4);
    check.near("gain without a carry prints 0", old_gain.figures["carry"], 0, 0);

    // ---- Carry ------------------------------------------------------------------------
    // -e2/e1 of the step reads G - c; 2c or -c lie 0.1 away and fail.
    for (const char* error : {"30", "-30"}) {
        Run carried = run(with({"step"}, {"--ratio", "18", "--band", "11", "--error-ps", error,
                                          "--cycles", "3", "--carry", "0.1"}));
        std::string name = std::string("step of ") + error + " ps with carry 0.1";
        check.equal((name + " status").c_str(), carried.status, 0);
        check.near((name + " own gain is G - c").c_str(), carried.figures["gain_own"],
                   carried.figures["gain_static"] - 0.1, 0.005);
        check.near((name + " static gain unchanged").c_str(), carried.figures["gain_static"],
                   0.301379, 1e-6);
    }

    const std::string carry_table = check.work_path("carry.dat");
    write_text(carry_table, "# carry of the injection\nband carry\n12 0.1\n4 0.02\n");
    struct Interpolated {
        const char* ratio;
        const char* band;
        double      carry;
    };
    for (Interpolated item : {Interpolated{"18", "11", 0.09}, Interpolated{"10", "5", 0.03},
                              Interpolated{"18", "15", 0.1}, Interpolated{"10", "4", 0.02}}) {
        Run tabled = run(with({"gain"}, {"--ratio", item.ratio, "--band", item.band,
                                         "--carry-table", carry_table}));
        std::string name = std::string("carry table at band ") + item.band;
        check.equal((name + " status").c_str(), tabled.status, 0);
        check.near(name.c_str(), tabled.figures["carry"], item.carry, 1e-9);

        // Dominant root of z^2 - (1 + c - G) z + c, worked here apart from the model
        double g = tabled.figures["gain"], c = tabled.figures["carry"];
        double root = ((1 + c - g) + std::sqrt((1 + c - g) * (1 + c - g) - 4 * c)) / 2;
        check.near((name + " bandwidth").c_str(), tabled.figures["bw_mhz"],
                   250 * std::log(1 / root) / (2 * M_PI), 1e-4);
    }

    // Garbled, empty or out-of-range carry tables, and both options at once
    struct Refused {
        const char* name;
        const char* text;
        const char* message;
    };
    for (Refused item : {Refused{"garbled", "band carry\n4 0.02\n12 high\n", "not a finite number"},
                         Refused{"empty", "band carry\n", "no data rows"},
                         Refused{"no carry column", "band share\n4 0.02\n", "missing column 'carry'"},
                         Refused{"band 16", "band carry\n16 0.02\n", "not a code from 0 to 15"},
                         Refused{"fractional band", "band carry\n4.5 0.02\n", "not a code from 0 to 15"},
                         Refused{"repeated band", "band carry\n4 0.02\n4 0.03\n", "listed twice"},
                         Refused{"carry 0.7", "band carry\n4 0.7\n", "lies outside -0.5 to 0.5"}}) {
        std::string file = std::string("carry_") + item.name + ".dat";
        std::replace(file.begin(), file.end(), ' ', '_');
        const std::string path = check.work_path(file);
        write_text(path, item.text);
        Run refused = run(with({"step"}, {"--ratio", "18", "--band", "11", "--error-ps", "30",
                                          "--carry-table", path}));
        std::string name = std::string("carry table ") + item.name;
        check.equal((name + " status").c_str(), refused.status, 2);
        check.truth((name + " message").c_str(), holds(refused.err, item.message));
        check.truth((name + " prints no figure").c_str(), refused.out.empty());
    }
    Run no_table = run(with({"gain"}, {"--ratio", "18", "--band", "11", "--carry-table",
                                       check.work_path("no_such_carry.dat")}));
    check.equal("missing carry table status", no_table.status, 2);
    check.truth("missing carry table message", holds(no_table.err, "cannot open"));
    Run both = run(with({"gain"}, {"--ratio", "18", "--band", "11", "--carry", "0.1",
                                   "--carry-table", carry_table}));
    check.equal("carry and carry table status", both.status, 2);
    check.truth("carry and carry table message", holds(both.err, "exclude each other"));
    Run large = run(with({"gain"}, {"--ratio", "18", "--band", "11", "--carry", "0.6"}));
    check.equal("carry 0.6 status", large.status, 2);
    Run zero_step = run(with({"step"}, {"--ratio", "18", "--band", "11", "--error-ps", "0"}));
    check.equal("phase step of 0 ps status", zero_step.status, 2);
    Run one_cycle = run(with({"step"}, {"--ratio", "18", "--band", "11", "--error-ps", "30",
                                        "--cycles", "1"}));
    check.equal("phase step of one cycle status", one_cycle.status, 2);
    Run spaced = run(with({"step"}, {"--ratio", "18", "--band", "11", "--error-ps", "-30",
                                     "--cycles", "2"}));
    check.near("negative step as its own word", spaced.figures["error_ps_1"], -30, 1e-4);

    // ---- Errors -------------------------------------------------------------------
    const std::string garbled = check.work_path("garbled_line.dat");
    write_text(garbled, "band vctrl period\n0 0.0 1e-9\n0 0.05 one\n");
    std::vector<std::string> broken = with({"step"}, {"--ratio", "16", "--band", "10", "--error-ps", "30"});
    broken[2] = garbled;
    Run bad_table = run(broken);
    check.equal("garbled table status", bad_table.status, 2);
    check.truth("garbled table message", holds(bad_table.err, "'one' is not a finite number"));
    check.truth("garbled table prints no figure", bad_table.out.empty());

    broken[2] = check.work_path("no_such_line.dat");
    Run missing_file = run(broken);
    check.equal("missing table status", missing_file.status, 2);
    check.truth("missing table message", holds(missing_file.err, "cannot open"));

    Run no_cloop = run({"step", "--line", line, "--pump", pump, "--vdd", "0.7", "--leakage", "0",
                        "--ratio", "16", "--band", "10", "--error-ps", "30"});
    check.equal("missing option status", no_cloop.status, 2);
    check.truth("missing option message", holds(no_cloop.err, "--cloop is required"));

    Run odd = run(with({"step"}, {"--ratio", "11", "--band", "10", "--error-ps", "30"}));
    check.equal("odd ratio status", odd.status, 2);
    Run unknown = run(with({"step"}, {"--ratio", "16", "--band", "10", "--error-ps", "30", "--gain", "1"}));
    check.equal("unknown option status", unknown.status, 2);
    check.truth("unknown option message", holds(unknown.err, "unknown option --gain"));
    Run no_band = run(with({"step"}, {"--ratio", "18", "--band", "0", "--error-ps", "30"}));
    check.equal("band out of reach status", no_band.status, 2);
    check.truth("band out of reach message", holds(no_band.err, "does not reach 4.5 GHz"));

    Run figures = run(with({"figures"}, {"--bias-start", "1e-7"}));
    check.equal("figures without the controller", figures.status, 2);
    check.truth("figures message", holds(figures.err, "needs the Verilated controller"));
    Run close = run(with({"close"}, {"--ratio", "18", "--band", "11"}));
    check.equal("close without the controller", close.status, 2);
    check.truth("close message", holds(close.err, "needs the Verilated controller"));
    Run change = run(with({"switch"}, {"--from-ratio", "18", "--from-band", "11", "--ratio", "10",
                                       "--band", "5"}));
    check.equal("switch without the controller", change.status, 2);
    check.truth("switch message", holds(change.err, "needs the Verilated controller"));
    check.equal("no command", run({}).status, 2);
    Run help = run({"help"});
    check.equal("help", help.status, 0);
    for (const char* word : {"switch:", "--carry C", "--carry-table FILE", "--release-step-ps",
                             "--settled-offset-ps", "--preset-step-mv", "--preset-period-pct",
                             "gain_own", "gain_static"})
        check.truth((std::string("help names ") + word).c_str(), holds(help.out, word));

    // ---- Band search, through the program with the controller -------------------
    check.truth("help names bands", holds(help.out, "bands: runs the cold start"));
    Run bands = run(with({"bands"}, {"--bias-start", "1e-7"}));
    check.equal("bands without the controller", bands.status, 2);
    check.truth("bands message", holds(bands.err, "bands needs the Verilated controller"));
    test_bands(check);
}
