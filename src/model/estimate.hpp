// ==============================================================================
// estimate.hpp    Commands of the random-jitter estimate
// ==============================================================================

#pragma once

#include "cli.hpp"

#include <ostream>
#include <set>

extern const std::set<std::string> jitter_options;
extern const std::set<std::string> jitter_point_options;

// States of the kicked stage along one unkicked period, for .noise
int run_jitter_points(const Arguments& arguments, std::ostream& out);

// The estimate itself
int run_jitter(const Arguments& arguments, std::ostream& out);
