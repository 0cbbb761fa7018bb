// ==============================================================================
// figures.hpp    Relock, cold start and bandwidth with the controller
// ==============================================================================

#pragma once

#include "cli.hpp"
#include "system.hpp"

#include <utility>
#include <vector>

// Resets the controller, selects the ratio and enables it, with a
// calibrate-all where asked. Returns the release of reset.
double start_up(System& system, int ratio_code, bool calibrate);

int run_figures(const Arguments& arguments, std::ostream& out, std::ostream& err);
int run_logic(const Arguments& arguments, std::ostream& out, std::ostream& err);
