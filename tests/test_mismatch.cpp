// ==============================================================================
// test_mismatch.cpp    Tests of the seeded draws and the mismatch summary
// ==============================================================================

#include "check.hpp"
#include "mismatch.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

namespace {

std::string read_text(const std::string& path)
{
    std::ifstream input(path);
    std::ostringstream text;
    text << input.rdbuf();
    return text.str();
}

// delvtrand of each drawn device card, in volts, in netlist order
std::vector<double> drawn_values(const std::string& text)
{
    std::vector<double> values;
    std::size_t position = 0;
    while ((position = text.find("delvtrand=", position)) != std::string::npos) {
        position += 10;
        values.push_back(std::strtod(text.c_str() + position, nullptr));
    }
    return values;
}

std::string devices(int count, int nfin, int nf)
{
    std::string text = ".subckt many a b\n";
    for (int index = 0; index < count; ++index)
        text += "N" + std::to_string(index) + " a b 0 0 nmos_lvt l=20n nfin="
              + std::to_string(nfin) + " nf=" + std::to_string(nf) + "\n";
    return text + ".ends many\n";
}

double sample_sigma(const std::vector<double>& values)
{
    double mean = 0;
    for (double value : values)
        mean += value;
    mean /= values.size();
    double sum = 0;
    for (double value : values)
        sum += (value - mean) * (value - mean);
    return std::sqrt(sum / (values.size() - 1));
}

Table reversed(Table table)
{
    for (auto& column : table.columns)
        std::reverse(column.begin(), column.end());
    return table;
}

}  // namespace

void test_mismatch(Check& check)
{
    // ---- Generator -------------------------------------------------------------
    // splitmix64 from state 0 starts 0xe220a8397b1dcdaf, 0x6e789e6aa1b965f4.
    Gaussian integers(0);
    check.truth("splitmix64 first integer", integers.next_integer() == 0xe220a8397b1dcdafull);
    check.truth("splitmix64 second integer", integers.next_integer() == 0x6e789e6aa1b965f4ull);

    check.near("seed 0 first draw", Gaussian(0).next(), -0.452757740217458, 1e-12);
    Gaussian seven(7);
    check.near("seed 7 first draw", seven.next(), 1.36499229745723, 1e-12);
    check.near("seed 7 second draw", seven.next(), 0.144521221269415, 1e-12);
    check.truth("seeds differ", Gaussian(1).next() != Gaussian(2).next());

    Gaussian many(12345);
    const int count = 200000;
    double sum = 0, squares = 0;
    for (int index = 0; index < count; ++index) {
        double value = many.next();
        sum += value;
        squares += value * value;
    }
    double mean = sum / count;
    check.near("draw mean", mean, 0, 0.01);
    check.near("draw sigma", std::sqrt(squares / count - mean * mean), 1, 0.01);

    // ---- Draws on a netlist ----------------------------------------------------
    DrawSettings settings;
    settings.seed  = 7;
    settings.cells = {"pair", "LOAD"};
    std::string netlist = read_text(check.case_path("mc_cells.sp"));
    DrawResult drawn = draw_netlist(netlist, settings);
    check.equal("drawn devices", drawn.devices, 4);

    Gaussian expected(7);
    double z[4];
    for (double& value : z)
        value = expected.next();
    std::vector<double> values = drawn_values(drawn.text);
    check.equal("drawn cards", values.size(), 4);
    if (values.size() == 4) {
        check.near("one fin, 10 mV", values[0], 10e-3 * z[0], 2e-8);
        check.near("64 fins over a continuation, 1.25 mV", values[1], 1.25e-3 * z[1], 2e-8);
        check.near("four fins, 5 mV", values[2], 5e-3 * z[2], 2e-8);
        check.near("pmos of the second cell, nf before nfin", values[3], 5e-3 * z[3], 2e-8);
    }
    check.truth("draw ahead of a $ comment",
                drawn.text.find("nf=1 delvtrand=") != std::string::npos
                    && drawn.text.find(" $ one fin") != std::string::npos);
    check.truth("draw on the continuation line",
                drawn.text.find("+ nf=16 delvtrand=") != std::string::npos);
    check.truth("draw ahead of a ; comment",
                drawn.text.find(" ; four fins") != std::string::npos);
    check.truth("undrawn cell untouched",
                drawn.text.find("N9 a a vss vss nmos_lvt l=20n nfin=1 nf=1\n") != std::string::npos);
    check.truth("same seed, same netlist", draw_netlist(netlist, settings).text == drawn.text);
    DrawSettings other = settings;
    other.seed = 8;
    check.truth("other seed, other netlist", draw_netlist(netlist, other).text != drawn.text);
    DrawSettings wider = settings;
    wider.sigma_one_fin = 20e-3;
    std::vector<double> doubled = drawn_values(draw_netlist(netlist, wider).text);
    check.near("sigma option", doubled.empty() ? 0 : doubled[0], 20e-3 * z[0], 2e-8);

    // ---- Sigma against fins ----------------------------------------------------
    DrawSettings bulk;
    bulk.seed  = 99;
    bulk.cells = {"many"};
    check.near("4 fins give 5 mV sigma",
               sample_sigma(drawn_values(draw_netlist(devices(4000, 4, 1), bulk).text)), 5e-3,
               0.15e-3);
    check.near("4 fins, 4 fingers give 2.5 mV sigma",
               sample_sigma(drawn_values(draw_netlist(devices(4000, 4, 4), bulk).text)), 2.5e-3,
               0.075e-3);

    // ---- Broken netlists -------------------------------------------------------
    DrawSettings pair = settings;
    pair.cells = {"pair"};
    auto draw_case = [&](const char* file) {
        draw_netlist(read_text(check.case_path(file)), pair);
    };
    check.fails("device without nfin", [&] { draw_case("mc_no_fins.sp"); }, "line 3: device N2 gives no nfin");
    check.fails("fractional fins", [&] { draw_case("mc_bad_count.sp"); }, "nfin='2.5' is not a whole count");
    check.fails("short device card", [&] { draw_case("mc_short_card.sp"); }, "line 3: device N2 has 4 fields");
    check.fails("instance inside a drawn cell", [&] { draw_case("mc_instance.sp"); }, "would share one draw");
    check.fails("open subcircuit", [&] { draw_case("mc_open.sp"); }, "has no .ends");
    check.fails("drawn twice", [&] { draw_case("mc_drawn.sp"); }, "already has delvtrand");
    DrawSettings absent = settings;
    absent.cells = {"pair", "missing"};
    check.fails("missing subcircuit", [&] { draw_netlist(netlist, absent); },
                "subcircuit missing is defined 0 times");
    check.fails("no netlist", [&] { draw_netlist("", pair); }, "defined 0 times");

    // ---- Summary of the runs ---------------------------------------------------
    Table runs = read_table(check.case_path("mc_runs.dat"));
    for (const Table& table : {runs, reversed(runs)}) {
        MonteCarloFigures figures = summarise_runs(table, 4);
        check.near("worst mismatch", figures.mismatch_worst, 2.0, 1e-12);
        check.near("seed of the worst", figures.worst_seed, 12, 0);
        check.near("mismatch mean", figures.mismatch_mean, 1.25, 1e-12);
        check.near("mismatch sigma", figures.mismatch_sigma, 0.645497224, 1e-8);
        check.near("signed mean, up high positive", figures.signed_mean, 0.5, 1e-9);
        check.near("signed sigma", figures.signed_sigma, 1.290994449, 1e-8);
        check.near("icp mean", figures.icp_mean, 10.0, 1e-12);
        check.near("icp sigma", figures.icp_sigma, 0.163299316, 1e-8);
        check.near("least up cascode margin", figures.casc_up_least, 90, 0);
        check.near("least down cascode margin", figures.casc_dn_least, 75, 0);
        check.near("least up booster margin", figures.boost_up_least, 55, 0);
        check.near("least down booster margin", figures.boost_dn_least, 12, 0);
        check.near("least margin", figures.margin_least, 12, 0);
        check.near("seed of the least margin", figures.margin_seed, 14, 0);
    }

    check.fails("wrong run count", [&] { summarise_runs(runs, 32); }, "4 runs, expected 32");
    check.fails("repeated seed",
                [&] { summarise_runs(read_table(check.case_path("mc_runs_repeated.dat")), 4); },
                "seed 12 appears twice");
    check.fails("garbled run", [&] { read_table(check.case_path("mc_runs_garbled.dat")); },
                "'1.O' is not a finite number");
    Table no_margin = runs;
    no_margin.names[8] = "boost_margin_mv";
    check.fails("missing margin column", [&] { summarise_runs(no_margin, 4); },
                "missing column 'boost_dn_margin_mv'");
    Table dead = runs;
    dead.columns[3][2] = 0;
    check.fails("dead down side", [&] { summarise_runs(dead, 4); }, "not positive");

    // ---- Command line ----------------------------------------------------------
    const std::string out = check.work_path("drawn.sp");
    Outcome draw = run_command({"draw", check.case_path("mc_cells.sp"), "--seed", "7",
                                "--cells", "pair,load", "--out", out});
    check.equal("draw status", draw.status, 0);
    check.truth("draw stdout well formed", draw.well_formed);
    check.near("draw device count", draw.figures["drawn_devices"], 4, 0);
    check.near("draw sigma printed", draw.figures["sigma_one_fin_mv"], 10, 0);
    check.truth("draw file as the library's", read_text(out) == drawn.text);
    check.equal("draw without seed",
                run_command({"draw", check.case_path("mc_cells.sp"), "--cells", "pair", "--out", out}).status, 2);
    check.equal("draw with a fractional seed",
                run_command({"draw", check.case_path("mc_cells.sp"), "--seed", "1.5", "--cells", "pair",
                             "--out", out}).status, 2);
    Outcome garbled_draw = run_command({"draw", check.case_path("mc_short_card.sp"), "--seed", "1",
                                        "--cells", "pair", "--out", out});
    check.equal("garbled netlist status", garbled_draw.status, 2);
    check.truth("garbled netlist message", garbled_draw.err.find("mc_short_card.sp: line 3") != std::string::npos);

    Outcome summary = run_command({"mc", check.case_path("mc_runs.dat"), "--runs", "4"});
    check.equal("mc status", summary.status, 0);
    check.truth("mc stdout well formed", summary.well_formed);
    check.near("mc mismatch_pct", summary.figures["mismatch_pct"], 2.0, 1e-9);
    check.near("mc worst_seed", summary.figures["worst_seed"], 12, 0);
    check.near("mc margin_min_seed", summary.figures["margin_min_seed"], 14, 0);
    check.near("mc runs", summary.figures["runs"], 4, 0);
    check.equal("mc wrong count status",
                run_command({"mc", check.case_path("mc_runs.dat"), "--runs", "32"}).status, 2);
    check.equal("mc garbled status",
                run_command({"mc", check.case_path("mc_runs_garbled.dat"), "--runs", "4"}).status, 2);
    check.equal("mc missing file status",
                run_command({"mc", check.case_path("absent.dat"), "--runs", "4"}).status, 2);
}
