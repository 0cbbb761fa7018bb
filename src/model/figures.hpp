// ==============================================================================
// figures.hpp    Relock, cold start and bandwidth with the controller
// ==============================================================================

#pragma once

#include "cli.hpp"
#include "system.hpp"

#include <optional>
#include <utility>
#include <vector>

// Resets the controller, stores a valid band entry for the ratio where one is
// given, selects the ratio and enables it, with a calibrate-all where asked.
// Returns the release of reset.
double start_up(System& system, int ratio_code, bool calibrate,
                std::optional<int> band = std::nullopt);

// As above, with a valid band entry stored for each (ratio code, band) pair
double start_up(System& system, int ratio_code, bool calibrate,
                const std::vector<std::pair<int, int>>& band_entries);

int run_figures(const Arguments& arguments, std::ostream& out, std::ostream& err);
int run_bands(const Arguments& arguments, std::ostream& out, std::ostream& err);
int run_logic(const Arguments& arguments, std::ostream& out, std::ostream& err);
