// ==============================================================================
// line.hpp    Band coverage of the delay line and band pick
// ==============================================================================

#pragma once

#include "table.hpp"

#include <array>
#include <optional>
#include <vector>

constexpr int band_count = 16;

// A table below vdd holds 0.30, 0.35 and 0.40 V alone, which give every
// figure but ftop.
enum class LineLevels { full, below_vdd };

struct Band {
    std::vector<double> vctrl;      // increasing
    std::vector<double> frequency;  // Hz
    double at_low  = 0;             // 0.30 V
    double at_mid  = 0;             // 0.35 V
    double at_high = 0;             // 0.40 V
    double at_top  = 0;             // largest vctrl of the table
    double v_low   = 0;
    double v_high  = 0;

    double span_low() const;
    double span_high() const;
    double width() const;
};

struct LineTable {
    std::array<Band, band_count> bands;
    std::array<bool, band_count> present{};
    double vdd = 0;  // largest vctrl of the table
    LineLevels levels = LineLevels::full;
};

struct LineFigures {
    double                fmin           = 0;  // Hz
    double                fmax           = 0;
    std::optional<double> overlap_pct;
    double                ftop           = 0;  // full tables alone
    double                kline_min      = 0;  // 1/V
    double                kline_max      = 0;
    double                span_min_pct   = 0;
    double                span_max_pct   = 0;
    std::array<double, band_count> kline{};  // 1/V, each band over 0.30 to 0.40 V
};

struct BandPick {
    int    band    = 0;
    double vlock   = 0;
    double vpreset = 0;
    double preset_frequency = 0;  // Hz, the band's frequency at vpreset
};

// A partial table may leave bands out; the band pick then looks only at
// the bands it holds.
LineTable   read_line_table(const Table& table, bool partial = false,
                            LineLevels levels = LineLevels::full);
LineFigures measure_line(const LineTable& line);
BandPick    pick_band(const LineTable& line, double target, double error_ps);
