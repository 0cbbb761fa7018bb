// ==============================================================================
// loop.hpp    Lock, static phase error and jitter of the transistor loop
// ==============================================================================

#pragma once

#include "table.hpp"

#include <optional>
#include <string>
#include <utility>
#include <vector>

struct LoopSettings {
    int    ratio      = 0;
    double vdd        = 0;
    double close_time = 0;  // s

    // Free-running ring between the counter's release and the first injection
    std::optional<double> release_time;      // s
    std::optional<double> preset_frequency;  // Hz, the line table's at the preset

    // End of the part of the run that the figures read, before a later step
    std::optional<double> until;  // s

    // Spans whose whole reference cycles make the settled cycles, eight in
    // all, in place of the last eight cycles of the run
    std::vector<std::pair<double, double>> settled_spans;  // s
};

struct PhaseError {
    double reference_time;  // s, rising refpd crossing
    double error;           // s, positive when the line is late
};

struct LoopFigures {
    std::vector<PhaseError> errors;
    double                  start_error = 0;
    std::optional<double>   lock_time;
    std::string             lock_note;

    bool                    count_ok    = false;
    int                     periods_min = 0;
    int                     periods_max = 0;
    std::optional<double>   spe_signed;
    std::optional<double>   dj_pp;
    std::optional<double>   frequency;

    int                     windows       = 0;
    int                     window_misses = 0;
    std::optional<double>   width_mean;    // of the mean mx period
    std::optional<double>   width_worst;
    std::optional<double>   centre_mean;
    std::optional<double>   centre_worst;

    bool                    hit_in_lock = false;
    double                  hit_min     = 0;
    double                  power       = 0;  // W

    std::optional<double>   first_period;        // s
    std::optional<double>   first_period_error;  // share, positive when slower
    std::optional<double>   restart_min_period;  // s, release to first injection
    std::optional<double>   shortest_period;     // s, release to the end of the run
    std::optional<double>   shortest_clk_out;    // s, clk_out over the same stretch
    std::optional<double>   icp_close;           // A, before the close
    std::optional<double>   icp_settled;         // A, over the settled span
    double                  vctrl_settled = 0;   // V, over the settled span
};

LoopFigures measure_loop(const Table& table, const LoopSettings& settings);

// fb minus the nearest refpd at every rising fb crossing after the close,
// over the whole run
std::vector<PhaseError> phase_errors(const Table& table, const LoopSettings& settings);
void        write_errors(const std::string& path, const std::vector<PhaseError>& errors);
