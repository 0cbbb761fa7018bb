// ==============================================================================
// tables.hpp    Line and pump tables of the loop model
// ==============================================================================

#pragma once

#include "table.hpp"

#include <array>
#include <string>
#include <vector>

constexpr int model_bands = 16;

// V, how far vctrl may lie from the level of a band that holds one row
constexpr double search_level_tolerance = 1e-4;

// Period of the line against vctrl for each band, 0 where the ring stops.
// A band may hold one row alone, at vdd/2, where preset holds vctrl through
// the band search. Such a band answers at that level only, and any other use
// of it is an error that names the band.
class LineModel {
public:
    double period(int band, double vctrl) const;     // s, 0 when stopped
    double frequency(int band, double vctrl) const;  // Hz, 0 when stopped

    // Rows from 0 V to vdd, refused for a band that holds the search level alone
    const std::vector<double>& vctrl(int band) const;
    const std::vector<double>& periods(int band) const;
    bool   full(int band) const { return vctrl_[band].size() > 1; }
    const std::vector<double>& levels(int band) const { return vctrl_[band]; }  // as held
    double vdd() const { return vdd_; }

    friend LineModel read_line_model(const Table& table, double vdd,
                                     const std::vector<int>& only_bands);

private:
    std::array<std::vector<double>, model_bands> vctrl_;
    std::array<std::vector<double>, model_bands> period_;
    double vdd_ = 0;
};

class PumpModel {
public:
    double up(double vctrl) const;    // A, magnitude
    double down(double vctrl) const;  // A, magnitude
    const std::vector<double>& vctrl() const { return vctrl_; }

    friend PumpModel read_pump_model(const Table& table, double vdd);

private:
    std::vector<double> vctrl_;
    std::vector<double> up_;
    std::vector<double> down_;
};

// Lines whose first character is # are dropped before parsing.
Table read_model_table(const std::string& path);

// With only_band from 0 to 15, the table may hold that band alone, and with
// only_bands those bands alone, each with its full rows. Without either,
// every band must be present, and any band may hold the search level alone.
LineModel read_line_model(const Table& table, double vdd, int only_band = -1);
LineModel read_line_model(const Table& table, double vdd, const std::vector<int>& only_bands);
PumpModel read_pump_model(const Table& table, double vdd);

// ---- Carry of the injection ----------------------------------------------------

// Share of the injection's move that the next own edge keeps, per band
using CarryTable = std::array<double, model_bands>;

constexpr double carry_limit = 0.5;

CarryTable uniform_carry(double carry);

// Columns band and carry, with rows for some bands. Bands between two listed
// ones are interpolated linearly, and those beyond the ends take the nearer end.
CarryTable read_carry_table(const Table& table);

// ---- Synthetic tables --------------------------------------------------------

struct SyntheticLine {
    double vdd        = 0.7;
    double kline      = 1.3;     // 1/V, constant, so T = T_mid exp(-k (vctrl - 0.35))
    double band0_hz   = 1.6e9;   // band 0 at 0.35 V
    double band_step  = 1.095;   // frequency ratio of adjacent bands
    double vctrl_step = 0.05;    // V
};

struct SyntheticPump {
    double vdd     = 0.7;
    double current = 40e-6;  // A, both sides
    double rolloff = 0.1;    // V from each rail over which a side falls to zero
    double vctrl_step = 0.05;
};

Table synthetic_line(const SyntheticLine& line);
Table synthetic_pump(const SyntheticPump& pump);
