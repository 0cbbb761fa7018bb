// ==============================================================================
// cli.hpp    Command line of pelmeas
// ==============================================================================

#pragma once

#include <ostream>

// Returns the exit status: 0, or 2 on any error.
int run_pelmeas(int argc, const char* const* argv, std::ostream& out, std::ostream& err);
