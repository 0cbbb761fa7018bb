// ==============================================================================
// close.hpp    Settling from the controller's close
// ==============================================================================

#pragma once

#include "cli.hpp"

int run_close(const Arguments& arguments, std::ostream& out, std::ostream& err);
