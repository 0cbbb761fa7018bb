// ==============================================================================
// test_line.cpp    Tests of band coverage and band pick
// ==============================================================================

#include "check.hpp"
#include "line.hpp"

#include <cmath>
#include <cstdio>
#include <map>

namespace {

// Band centres at 0.35 V, growing by step except at the listed codes, where
// the step from that code to the next is given
std::vector<double> centres(double first, double step, const std::map<int, double>& steps)
{
    std::vector<double> result{first};
    for (int code = 1; code < band_count; ++code) {
        auto special = steps.find(code - 1);
        result.push_back(result.back() * (special == steps.end() ? step : special->second));
    }
    return result;
}

// Linear tuning f = centre (1 + k (vctrl - 0.35)) at 0.30, 0.35, 0.40 V and vdd,
// written fastest band first and vctrl in a mixed order
Table line_table(const std::vector<double>& centre, const std::vector<double>& kline,
                 double vdd = 0.7)
{
    Table table;
    table.names = {"index", "band", "vctrl", "freq"};
    table.columns.assign(4, {});
    const double points[] = {0.40, 0.30, vdd, 0.35};
    for (int code = band_count - 1; code >= 0; --code)
        for (double vctrl : points) {
            table.columns[0].push_back(table.columns[0].size());
            table.columns[1].push_back(code);
            table.columns[2].push_back(vctrl);
            table.columns[3].push_back(centre[code] * (1 + kline[code] * (vctrl - 0.35)));
        }
    return table;
}

const std::vector<double> nominal_k(band_count, 1.3);

// Pair (6, 7) is narrowest in case A and pair (11, 12) in case B. Pair (0, 1)
// has a gap and pair (14, 15) a small overlap, both outside 2.5 to 4.5 GHz.
const std::vector<double> case_a = centres(1.2e9, 1.095, {{0, 1.25}, {6, 1.11}, {11, 1.105}, {14, 1.13}});
const std::vector<double> case_b = centres(1.2e9, 1.095, {{0, 1.25}, {6, 1.105}, {11, 1.115}, {14, 1.13}});

// Gap at pair (9, 10) leaves bands 1 to 9 as the widest run, a gap at pair
// (3, 4) leaves bands 4 to 15
const std::vector<double> gap_high = centres(1.2e9, 1.095, {{0, 1.25}, {9, 1.25}});
const std::vector<double> gap_low  = centres(1.2e9, 1.095, {{0, 1.25}, {3, 1.25}});

LineFigures measure(const Table& table)
{
    return measure_line(read_line_table(table));
}

// Drops the rows of one band, or one vctrl point of it, or of every band
// for a code below 0
Table without(Table table, int code, double vctrl = -1)
{
    Table kept = table;
    for (auto& column : kept.columns)
        column.clear();
    for (std::size_t row = 0; row < table.rows(); ++row) {
        bool drop = (code < 0 || table.columns[1][row] == code)
                 && (vctrl < 0 || std::fabs(table.columns[2][row] - vctrl) < 1e-9);
        if (drop)
            continue;
        for (std::size_t index = 0; index < table.columns.size(); ++index)
            kept.columns[index].push_back(table.columns[index][row]);
    }
    return kept;
}

std::string file_of(Check& check, const std::string& name, const Table& table)
{
    std::string path = check.work_path(name);
    write_table(path, table);
    return path;
}

void check_pick(Check& check, const std::string& name, const BandPick& pick,
                int band, double vlock, double vpreset)
{
    check.equal((name + " band").c_str(), pick.band, band);
    check.near((name + " vlock").c_str(), pick.vlock, vlock, 1e-6);
    check.near((name + " vpreset").c_str(), pick.vpreset, vpreset, 1e-6);
}

}  // namespace

void test_line(Check& check)
{
    // ---- Coverage and overlap --------------------------------------------------
    LineFigures a = measure(line_table(case_a, nominal_k));
    check.near("A fmin", a.fmin / 1e9, 1.4025, 1e-6);
    check.near("A fmax", a.fmax / 1e9, 6.0084144, 1e-6);
    check.truth("A overlap present", a.overlap_pct.has_value());
    check.near("A overlap at pair 6", a.overlap_pct.value_or(0), 20.8846154, 1e-5);
    check.near("A ftop at vdd", a.ftop / 1e9, 8.20867882, 1e-6);
    check.near("A kline min", a.kline_min, 1.3, 1e-9);
    check.near("A kline max", a.kline_max, 1.3, 1e-9);
    check.near("A span min", a.span_min_pct, 13.9037433, 1e-5);
    check.near("A span max", a.span_max_pct, 13.9037433, 1e-5);

    LineFigures b = measure(line_table(case_b, nominal_k));
    check.near("B overlap at pair 11", b.overlap_pct.value_or(0), 17.2884615, 1e-5);
    check.near("B fmax", b.fmax / 1e9, 6.03547933, 1e-6);

    // Narrowest pair with one band above 4.5 GHz
    std::vector<double> edge_pair = centres(1.2e9, 1.095, {{0, 1.25}, {6, 1.11}, {13, 1.12}, {14, 1.13}});
    check.near("overlap at the range edge", measure(line_table(edge_pair, nominal_k)).overlap_pct.value_or(0),
               13.6923077, 1e-5);

    LineFigures high = measure(line_table(gap_high, nominal_k));
    check.near("gap high fmin", high.fmin / 1e9, 1.4025, 1e-6);
    check.near("gap high fmax", high.fmax / 1e9, 3.30182324, 1e-6);
    check.near("gap high overlap negative", high.overlap_pct.value_or(0), -79.8076923, 1e-5);

    LineFigures low = measure(line_table(gap_low, nominal_k));
    check.near("gap low fmin", low.fmin / 1e9, 2.1020407, 1e-6);
    check.near("gap low fmax", low.fmax / 1e9, 6.49732258, 1e-6);
    check.near("gap low overlap", low.overlap_pct.value_or(0), 31.6730769, 1e-5);

    // Spans that touch are connected, with zero overlap
    Table touching = line_table(gap_high, nominal_k);
    for (std::size_t row = 0; row < touching.rows(); ++row)
        if (touching.columns[1][row] == 10 && touching.columns[2][row] == 0.30)
            touching.columns[3][row] = gap_high[9] * (1 + 1.3 * (0.40 - 0.35));
    LineFigures touch = measure(touching);
    check.near("touching fmax", touch.fmax / 1e9, 6.49732258, 1e-6);
    check.near("touching overlap", touch.overlap_pct.value_or(-1), 0, 1e-9);

    // No band near the range
    std::vector<double> slow = centres(0.5e9, 1.05, {});
    check.truth("no overlap outside the range",
                !measure(line_table(slow, nominal_k)).overlap_pct.has_value());

    // ---- Sensitivity and sign --------------------------------------------------
    std::vector<double> spread_k = nominal_k;
    spread_k[7] = 1.5;
    spread_k[9] = 1.1;
    LineFigures spread = measure(line_table(case_a, spread_k));
    check.near("kline min", spread.kline_min, 1.1, 1e-9);
    check.near("kline max", spread.kline_max, 1.5, 1e-9);
    check.near("span min", spread.span_min_pct, 11.6402116, 1e-5);
    check.near("span max", spread.span_max_pct, 16.2162162, 1e-5);
    check.near("kline of band 7", spread.kline[7], 1.5, 1e-9);
    check.near("kline of band 9", spread.kline[9], 1.1, 1e-9);
    check.near("kline of band 8", spread.kline[8], 1.3, 1e-9);

    std::vector<double> falling_k = nominal_k;
    falling_k[10] = -1.3;
    LineFigures falling = measure(line_table(case_a, falling_k));
    check.near("kline negative when the band slows", falling.kline_min, -1.3, 1e-9);
    check.near("kline of the falling band", falling.kline[10], -1.3, 1e-9);
    check.near("span of a falling band", falling.span_max_pct, 13.9037433, 1e-5);

    check.near("ftop at a lower vdd", measure(line_table(case_a, nominal_k, 0.665)).ftop / 1e9,
               case_a[15] * (1 + 1.3 * 0.315) / 1e9, 1e-9);

    // ---- Tables below vdd -------------------------------------------------------
    Table good = line_table(case_a, nominal_k);
    Table below = without(good, -1, 0.7);
    check.equal("table below vdd rows", int(below.rows()), 3 * band_count);
    LineFigures short_of_vdd = measure_line(read_line_table(below, false, LineLevels::below_vdd));
    check.near("below vdd fmin as full", short_of_vdd.fmin, a.fmin, 1e-3);
    check.near("below vdd fmax as full", short_of_vdd.fmax, a.fmax, 1e-3);
    check.near("below vdd overlap as full", short_of_vdd.overlap_pct.value_or(0),
               a.overlap_pct.value_or(-1), 1e-12);
    check.near("below vdd kline max as full", short_of_vdd.kline_max, a.kline_max, 1e-12);
    check.near("below vdd span min as full", short_of_vdd.span_min_pct, a.span_min_pct, 1e-12);
    check.near("below vdd gives no ftop", short_of_vdd.ftop, 0, 0);
    check.fails("table below vdd without 0.35 V",
                [&] { read_line_table(without(below, 4, 0.35), false, LineLevels::below_vdd); },
                "band 4 has no row at vctrl 0.35 V");

    // ---- Broken tables ---------------------------------------------------------
    check.fails("missing band", [&] { read_line_table(without(good, 9)); }, "band 9 is missing");
    check.fails("missing vctrl point", [&] { read_line_table(without(good, 3, 0.35)); },
                "band 3 has no row at vctrl 0.35 V");
    check.fails("missing vdd point", [&] { read_line_table(without(good, 5, 0.7)); },
                "band 5 has no row at vctrl 0.7 V");
    Table fraction = good;
    fraction.columns[1][6] = 3.5;
    check.fails("fractional band", [&] { read_line_table(fraction); }, "not a code");
    Table beyond = good;
    beyond.columns[1][0] = 16;
    check.fails("band beyond 15", [&] { read_line_table(beyond); }, "not a code");
    Table doubled = good;
    doubled.columns[2][1] = 0.40;
    check.fails("two rows at one point", [&] { read_line_table(doubled); }, "two rows");
    Table dead = good;
    dead.columns[3][2] = 0;
    check.fails("zero frequency", [&] { read_line_table(dead); }, "has frequency 0");
    Table no_freq = good;
    no_freq.names[3] = "f";
    check.fails("missing freq column", [&] { read_line_table(no_freq); }, "missing column 'freq'");

    // ---- Band pick -------------------------------------------------------------
    LineTable line = read_line_table(good);
    check_pick(check, "pick lower band", pick_band(line, case_a[8] * 1.040, 40),
               8, 0.380769231, 0.372769231);
    check_pick(check, "pick upper band", pick_band(line, case_a[8] * 1.055, 40),
               9, 0.321900246, 0.314488936);
    check_pick(check, "pick early line", pick_band(line, case_a[8] * 1.040, -40),
               8, 0.380769231, 0.388769231);
    check.near("preset frequency slow",
               pick_band(line, case_a[8] * 1.055, 40).preset_frequency / (case_a[8] * 1.055),
               0.99, 1e-12);
    check.near("preset frequency fast",
               pick_band(line, case_a[8] * 1.040, -40).preset_frequency / (case_a[8] * 1.040),
               1.01, 1e-12);
    check.fails("pick out of range", [&] { pick_band(line, 10e9, 40); }, "no band spans");

    // A partial table holds only the bands near the target
    Table near_target = good;
    for (int code : {0, 1, 2, 3, 4, 5, 6, 10, 11, 12, 13, 14, 15})
        near_target = without(near_target, code);
    LineTable partial = read_line_table(near_target, true);
    check.truth("partial keeps band 8", partial.present[8]);
    check.truth("partial drops band 3", !partial.present[3]);
    check_pick(check, "partial pick lower band", pick_band(partial, case_a[8] * 1.040, 40),
               8, 0.380769231, 0.372769231);
    check_pick(check, "partial pick upper band", pick_band(partial, case_a[8] * 1.055, 40),
               9, 0.321900246, 0.314488936);
    check.fails("partial pick outside its bands", [&] { pick_band(partial, case_a[3], 40); },
                "no band spans");
    check.fails("whole table needs every band", [&] { read_line_table(near_target); },
                "band 0 is missing");
    check.fails("partial table still needs 0.30 V",
                [&] { read_line_table(without(near_target, 8, 0.30), true); }, "no row at vctrl 0.3");

    // Curved band 8 among bands far from 3.1 GHz
    std::vector<double> far(band_count);
    for (int code = 0; code < band_count; ++code)
        far[code] = 0.5e9 + 0.1e9 * code;
    Table curved = line_table(far, nominal_k);
    for (std::size_t row = 0; row < curved.rows(); ++row) {
        if (curved.columns[1][row] != 8)
            continue;
        double vctrl = curved.columns[2][row];
        curved.columns[3][row] = vctrl == 0.30 ? 2.9e9 : vctrl == 0.35 ? 3.0e9
                               : vctrl == 0.40 ? 3.2e9 : 4.0e9;
    }
    LineTable bent = read_line_table(curved);
    check_pick(check, "pick upper segment", pick_band(bent, 3.1e9, 80), 8, 0.375, 0.3595);
    check_pick(check, "pick preset across segments", pick_band(bent, 3.1e9, 200),
               8, 0.375, 0.3225);
    check_pick(check, "pick preset above 0.40 V", pick_band(bent, 3.1e9, -400),
               8, 0.375, 0.40 + (3.41e9 - 3.2e9) / 0.8e9 * 0.30);
    check.fails("pick preset below the band", [&] { pick_band(bent, 3.1e9, 2000); },
                "does not reach");

    // ---- Printed figures -------------------------------------------------------
    const std::string file = check.work_path("line.dat");
    write_table(file, good);
    Outcome printed = run_command({"line", file});
    check.truth("line stdout well formed", printed.well_formed);
    check.equal("line figure count", printed.figures.size(), 8 + band_count);
    check.near("printed fmin_ghz", printed.figures["fmin_ghz"], 1.4025, 1e-5);
    check.near("printed fmax_ghz", printed.figures["fmax_ghz"], 6.00841, 1e-5);
    check.near("printed overlap_pct", printed.figures["overlap_pct"], 20.8846, 1e-4);
    check.near("printed ftop_ghz", printed.figures["ftop_ghz"], 8.20868, 1e-5);
    check.near("printed kline_min_per_v", printed.figures["kline_min_per_v"], 1.3, 1e-5);
    check.near("printed kline_max_per_v", printed.figures["kline_max_per_v"], 1.3, 1e-5);
    check.near("printed span_min_pct", printed.figures["span_min_pct"], 13.9037, 1e-4);
    check.near("printed span_max_pct", printed.figures["span_max_pct"], 13.9037, 1e-4);
    check.near("printed kline_band_0_per_v", printed.figures["kline_band_0_per_v"], 1.3, 1e-5);
    check.near("printed kline_band_15_per_v", printed.figures["kline_band_15_per_v"], 1.3, 1e-5);

    Outcome spread_printed = run_command({"line", file_of(check, "line_spread.dat", line_table(case_a, spread_k))});
    check.near("printed kline_band_7_per_v", spread_printed.figures["kline_band_7_per_v"], 1.5, 1e-5);
    check.near("printed kline_band_9_per_v", spread_printed.figures["kline_band_9_per_v"], 1.1, 1e-5);

    char target[32];
    std::snprintf(target, sizeof target, "%.12g", case_a[8] * 1.055);
    Outcome picked = run_command({"pick", file, "--freq", target, "--error-ps", "40"});
    check.truth("pick stdout well formed", picked.well_formed);
    check.near("printed band", picked.figures["band"], 9, 0);
    check.near("printed vlock_v", picked.figures["vlock_v"], 0.3219, 1e-5);
    check.near("printed vpreset_v", picked.figures["vpreset_v"], 0.314489, 1e-5);
    check.near("printed preset_ghz", picked.figures["preset_ghz"],
               case_a[8] * 1.055 * 0.99 * 1e-9, 1e-5);
}
