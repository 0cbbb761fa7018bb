// ==============================================================================
// test_tables.cpp    Tests of the line and pump table readers
// ==============================================================================

#include "check.hpp"

#include "tables.hpp"

#include <cmath>
#include <cstdio>
#include <sstream>

namespace {

constexpr double vdd = 0.7;

Table parse(const std::string& text)
{
    std::istringstream input(text);
    return parse_table(input);
}

// Rows of every band from 0 to vdd, period 1 ns - band ps - vctrl 100 ps/V
std::string line_text(int skip_band = -1, double stopped_at = -1)
{
    std::string text = "band vctrl period\n";
    char row[96];
    for (int band = 0; band < model_bands; ++band) {
        if (band == skip_band)
            continue;
        for (int step = 0; step <= 14; ++step) {
            double vctrl = 0.05 * step;
            double period = 1e-9 - band * 1e-12 - 1e-10 * vctrl;
            if (std::fabs(vctrl - stopped_at) < 1e-9)
                period = 0;
            std::snprintf(row, sizeof row, "%d %.3f %.9e\n", band, vctrl, period);
            text += row;
        }
    }
    return text;
}

std::string replace(std::string text, const std::string& from, const std::string& to)
{
    std::size_t at = text.find(from);
    if (at != std::string::npos)
        text.replace(at, from.size(), to);
    return text;
}

const std::string pump_text =
    "vctrl iup idn\n"
    "0.0 40e-6 0\n"
    "0.35 40e-6 40e-6\n"
    "0.7 0 40e-6\n";

void write_text(const std::string& path, const std::string& text)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

}  // namespace

void test_tables(Check& check)
{
    // ---- Lookup ----------------------------------------------------------------
    LineModel line = read_line_model(parse(line_text()), vdd);
    check.near("period at a row", line.period(3, 0.35) * 1e12, 997 - 35, 1e-9);
    check.near("period between rows", line.period(3, 0.375) * 1e12, 997 - 37.5, 1e-9);
    check.near("period clamped above vdd", line.period(3, 0.9) * 1e12, 997 - 70, 1e-9);
    check.near("frequency", line.frequency(0, 0), 1e9, 1e-3);

    PumpModel pump = read_pump_model(parse(pump_text), vdd);
    check.near("iup between rows", pump.up(0.525) * 1e6, 20, 1e-9);
    check.near("idn between rows", pump.down(0.175) * 1e6, 20, 1e-9);
    check.near("iup at 0 V", pump.up(0) * 1e6, 40, 1e-9);

    // A stopped row outside 0.25 to 0.45 V stops the ring on both sides of it
    LineModel stopped = read_line_model(parse(line_text(-1, 0.1)), vdd);
    check.near("stopped at the row", stopped.period(2, 0.1), 0, 0);
    check.near("stopped beside the row", stopped.period(2, 0.12), 0, 0);
    check.near("running beyond", stopped.period(2, 0.2) * 1e12, 998 - 20, 1e-9);

    // Extra columns and a column order of the ngspice bench's own choice
    std::string reordered = "index period vctrl band\n";
    char row[96];
    int index = 0;
    for (int band = 0; band < model_bands; ++band)
        for (double vctrl : {0.0, 0.35, 0.7}) {
            std::snprintf(row, sizeof row, "%d %.9e %.3f %d\n", index++,
                          1e-9 / (band + 1) * (1 - 0.1 * vctrl), vctrl, band);
            reordered += row;
        }
    check.near("columns by name", read_line_model(parse(reordered), vdd).period(4, 0.2) * 1e12,
               200 * 0.98, 1e-9);

    // One band alone, which step and gain accept
    std::string one_band = "band vctrl period\n";
    for (int step = 0; step <= 14; ++step) {
        std::snprintf(row, sizeof row, "7 %.3f %.9e\n", 0.05 * step, 1e-9 - 1e-10 * 0.05 * step);
        one_band += row;
    }
    LineModel alone = read_line_model(parse(one_band), vdd, 7);
    check.near("one band alone", alone.period(7, 0.35) * 1e12, 1000 - 35, 1e-9);
    check.fails("one band, another asked", [&] { alone.period(6, 0.35); }, "band 6 is missing");
    check.fails("one band where every band is needed", [&] { read_line_model(parse(one_band), vdd); },
                "band 0 is missing");
    check.fails("one band, not the one named", [&] { read_line_model(parse(one_band), vdd, 8); },
                "band 8 is missing");

    // Two bands alone, which switch accepts
    std::string two_bands = one_band;
    for (int step = 0; step <= 14; ++step) {
        std::snprintf(row, sizeof row, "12 %.3f %.9e\n", 0.05 * step, 0.9e-9 - 1e-10 * 0.05 * step);
        two_bands += row;
    }
    LineModel pair = read_line_model(parse(two_bands), vdd, std::vector<int>{12, 7});
    check.near("two bands alone, the first", pair.period(7, 0.35) * 1e12, 1000 - 35, 1e-9);
    check.near("two bands alone, the second", pair.period(12, 0.35) * 1e12, 900 - 35, 1e-9);
    check.fails("two bands, one not there",
                [&] { read_line_model(parse(two_bands), vdd, std::vector<int>{7, 11}); },
                "band 11 is missing");

    // ---- Bands of one row at vdd/2 ----------------------------------------------
    // Band 5 full, every other band at 0.35 V alone, as the model bench's first
    // pass leaves them
    std::string search = "band vctrl period\n";
    for (int band = 0; band < model_bands; ++band)
        for (int step = 0; step <= 14; ++step) {
            if (band != 5 && step != 7)
                continue;
            double vctrl = 0.05 * step;
            std::snprintf(row, sizeof row, "%d %.4f %.9e\n", band, vctrl,
                          1e-9 - band * 1e-12 - 1e-10 * vctrl);
            search += row;
        }
    LineModel searched = read_line_model(parse(search), vdd);
    check.truth("full band is full", searched.full(5));
    check.truth("band of one row is not full", !searched.full(4) && !searched.full(15));
    check.near("one row at its level", searched.period(3, 0.35) * 1e12, 997 - 35, 1e-9);
    check.near("one row within the tolerance", searched.period(3, 0.35 + 0.9e-4) * 1e12,
               997 - 35, 1e-9);
    check.near("full band beside it", searched.period(5, 0.1) * 1e12, 995 - 10, 1e-9);
    check.fails("one row away from its level", [&] { searched.period(3, 0.352); },
                "band 3 holds vctrl 0.35 V alone, for the band search");
    check.fails("one row just beyond the tolerance", [&] { searched.period(12, 0.35 - 1.1e-4); },
                "band 12 holds vctrl 0.35 V alone");
    check.fails("one row has no grid for a lock point", [&] { searched.vctrl(9); },
                "band 9 holds vctrl 0.35 V alone");
    check.fails("one row has no periods for a slope", [&] { searched.periods(0); },
                "band 0 holds vctrl 0.35 V alone");
    check.fails("one row where a command needs the band",
                [&] { read_line_model(parse(search), vdd, std::vector<int>{5, 9}); },
                "band 9 holds vctrl 0.35 V alone, and this command needs its rows");
    check.near("one row beside the named full band",
               read_line_model(parse(search), vdd, 5).period(5, 0.7) * 1e12, 995 - 70, 1e-9);
    check.fails("one row away from vdd/2",
                [&] { read_line_model(parse(replace(search, "7 0.3500", "7 0.3000")), vdd); },
                "band 7 holds vctrl 0.3 V alone, but a band of one row serves the band search");
    check.fails("one row at vdd/2 of another supply", [&] { read_line_model(parse(search), 0.665); },
                "band 0 holds vctrl 0.35 V alone, but");
    check.fails("one row stopped",
                [&] { read_line_model(parse(replace(search, "7 0.3500 9.580000000e-10", "7 0.3500 0")), vdd); },
                "band 7 holds vctrl 0.35 V alone, where it does not run");
    check.fails("one row slower than the one row below",
                [&] { read_line_model(parse(replace(search, "11 0.3500 9.54", "11 0.3500 9.56")), vdd); },
                "band 11 is not faster than band 10 at vctrl 0.35 V");
    check.fails("one row slower than the full band below",
                [&] { read_line_model(parse(replace(search, "6 0.3500 9.59", "6 0.3500 9.60")), vdd); },
                "band 6 is not faster than band 5 at vctrl 0.35 V");
    check.fails("full band slower than the one row below",
                [&] { read_line_model(parse(replace(search, "5 0.3500 9.60", "5 0.3500 9.62")), vdd); },
                "band 5 is not faster than band 4 at vctrl 0.35 V");
    check.fails("one row garbled",
                [&] { read_line_model(parse(replace(search, "8 0.3500 9.57", "8 0.3500 9,57")), vdd); },
                "is not a finite number");
    check.fails("one row repeated",
                [&] { read_line_model(parse(replace(search, "\n2 0.3500", "\n2 0.3500 9.63e-10\n2 0.3500")), vdd); },
                "band 2: vctrl does not increase");
    check.fails("two rows short of the full span",
                [&] { read_line_model(parse(replace(search, "\n2 0.3500", "\n2 0.3000 9.73e-10\n2 0.3500")), vdd); },
                "band 2 starts at vctrl 0.3 V, not at 0 V");
    check.fails("one row missing",
                [&] { read_line_model(parse(replace(search, "13 0.3500 9.520000000e-10\n", "")), vdd); },
                "band 13 is missing");

    // Comment lines of a file
    std::string commented = check.work_path("commented_pump.dat");
    write_text(commented, "# written by a generator\n" + pump_text);
    check.near("comment lines skipped",
               read_pump_model(read_model_table(commented), vdd).down(0.7) * 1e6, 40, 1e-9);

    // ---- Garbled line tables ---------------------------------------------------
    std::string good = line_text();
    check.fails("line non-numeric",
                [&] { read_line_model(parse(replace(good, "3 0.350", "3 0.3S0")), vdd); },
                "is not a finite number");
    check.fails("line missing column",
                [&] { read_line_model(parse(replace(good, "period", "freq")), vdd); },
                "missing column 'period'");
    check.fails("line non-increasing vctrl",
                [&] { read_line_model(parse(replace(good, "5 0.400", "5 0.300")), vdd); },
                "band 5: vctrl does not increase");
    check.fails("line missing band", [&] { read_line_model(parse(line_text(7)), vdd); },
                "band 7 is missing");
    check.fails("line band not a code",
                [&] { read_line_model(parse(replace(good, "\n15 0.000", "\n16 0.000")), vdd); },
                "band 16 is not a code");
    check.fails("line stopped inside the window",
                [&] { read_line_model(parse(line_text(-1, 0.3)), vdd); },
                "does not run at vctrl 0.3 V");
    check.fails("line short of vdd", [&] { read_line_model(parse(good), 0.735); },
                "below vdd 0.735 V");
    check.fails("line not from 0 V",
                [&] { read_line_model(parse(replace(good, "\n0 0.000", "\n0 0.010")), vdd); },
                "starts at vctrl 0.01 V");
    check.fails("line negative period",
                [&] { read_line_model(parse(replace(good, "2 0.100 ", "2 0.100 -")), vdd); },
                "negative period");
    check.fails("line wrong value count",
                [&] { read_line_model(parse(replace(good, "4 0.200", "4")), vdd); },
                "2 values, expected 3");
    check.fails("line period rising with vctrl",
                [&] { read_line_model(parse(replace(good, "6 0.450 9.49", "6 0.450 9.58")), vdd); },
                "band 6: the period does not fall from vctrl 0.4 to 0.45 V");
    check.fails("line period flat with vctrl",
                [&] { read_line_model(parse(replace(good, "6 0.450 9.49", "6 0.450 9.54")), vdd); },
                "band 6: the period does not fall from vctrl 0.4 to 0.45 V");
    check.fails("line band slower than the band below",
                [&] { read_line_model(parse(replace(good, "9 0.350 9.56", "9 0.350 9.58")), vdd); },
                "band 9 is not faster than band 8 at vctrl 0.35 V");
    check.fails("line one band alone, rising",
                [&] { read_line_model(parse(replace(one_band, "7 0.350 9.65", "7 0.350 9.75")), vdd, 7); },
                "band 7: the period does not fall from vctrl 0.3 to 0.35 V");
    check.fails("line empty", [&] { read_line_model(parse(""), vdd); }, "empty file");
    check.fails("line missing file",
                [&] { read_model_table(check.work_path("no_such_table.dat")); }, "cannot open");

    // ---- Garbled pump tables ---------------------------------------------------
    check.fails("pump non-numeric",
                [&] { read_pump_model(parse(replace(pump_text, "40e-6 40e-6", "40e-6 forty")), vdd); },
                "is not a finite number");
    check.fails("pump missing column",
                [&] { read_pump_model(parse(replace(pump_text, "idn", "idown")), vdd); },
                "missing column 'idn'");
    check.fails("pump non-increasing vctrl",
                [&] { read_pump_model(parse(replace(pump_text, "0.35", "0.0")), vdd); },
                "vctrl does not increase");
    check.fails("pump negative current",
                [&] { read_pump_model(parse(replace(pump_text, "0.35 40e-6", "0.35 -40e-6")), vdd); },
                "negative current");
    check.fails("pump short of vdd", [&] { read_pump_model(parse(pump_text), 0.735); },
                "below vdd");

    // ---- Carry tables ------------------------------------------------------------
    // Bands 3 and 11 listed out of order: linear between them, held beyond
    CarryTable carry = read_carry_table(parse("band carry\n11 0.06\n3 0.02\n"));
    check.near("carry below the first band", carry[0], 0.02, 1e-12);
    check.near("carry at a listed band", carry[3], 0.02, 1e-12);
    check.near("carry between bands", carry[7], 0.04, 1e-12);
    check.near("carry a quarter of the way", carry[5], 0.03, 1e-12);
    check.near("carry at the last band", carry[11], 0.06, 1e-12);
    check.near("carry beyond the last band", carry[15], 0.06, 1e-12);
    CarryTable falling = read_carry_table(parse("carry band\n0.05 2\n-0.01 14\n"));
    check.near("carry falling with band, columns swapped", falling[8], 0.02, 1e-12);
    CarryTable single = read_carry_table(parse("band carry\n9 0.03\n"));
    check.near("carry of one row in band 0", single[0], 0.03, 1e-12);
    check.near("carry of one row in band 15", single[15], 0.03, 1e-12);
    check.near("uniform carry", uniform_carry(-0.02)[6], -0.02, 1e-12);

    check.fails("carry table empty", [&] { read_carry_table(parse("")); }, "empty file");
    check.fails("carry table without rows", [&] { read_carry_table(parse("band carry\n")); },
                "no data rows");
    check.fails("carry table non-numeric",
                [&] { read_carry_table(parse("band carry\n3 0.02\n11 some\n")); },
                "is not a finite number");
    check.fails("carry table missing column", [&] { read_carry_table(parse("band c\n3 0.02\n")); },
                "missing column 'carry'");
    check.fails("carry table band above 15",
                [&] { read_carry_table(parse("band carry\n16 0.02\n")); }, "not a code from 0 to 15");
    check.fails("carry table negative band",
                [&] { read_carry_table(parse("band carry\n-1 0.02\n")); }, "not a code from 0 to 15");
    check.fails("carry table fractional band",
                [&] { read_carry_table(parse("band carry\n2.5 0.02\n")); }, "not a code from 0 to 15");
    check.fails("carry table repeated band",
                [&] { read_carry_table(parse("band carry\n3 0.02\n3 0.02\n")); }, "listed twice");
    check.fails("carry table carry above 0.5",
                [&] { read_carry_table(parse("band carry\n3 0.51\n")); }, "lies outside -0.5 to 0.5");
    check.fails("carry table carry below -0.5",
                [&] { read_carry_table(parse("band carry\n3 -0.51\n")); }, "lies outside -0.5 to 0.5");
    check.fails("uniform carry above 0.5", [] { uniform_carry(0.6); }, "lies outside");
    check.fails("carry table missing file",
                [&] { read_model_table(check.work_path("no_such_carry.dat")); }, "cannot open");
}
