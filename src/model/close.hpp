// ==============================================================================
// close.hpp    Settling from the controller's close and ratio change
// ==============================================================================

#pragma once

#include "cli.hpp"

#include <set>
#include <string>

extern const std::set<std::string> close_options;
extern const std::set<std::string> switch_options;

int run_close(const Arguments& arguments, std::ostream& out, std::ostream& err);
int run_switch(const Arguments& arguments, std::ostream& out, std::ostream& err);
