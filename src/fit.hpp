// ==============================================================================
// fit.hpp    Loop gain and carry from a phase-step response
// ==============================================================================

#pragma once

#include "loop.hpp"
#include "table.hpp"

#include <optional>
#include <vector>

// Errors after a phase step about the settled level, e_1 first, follow
//   e_2     = (c - G) e_1
//   e_(k+1) = (1 + c - G) e_k - c e_(k-1),  k >= 2
// where the loop was settled before the step. Where the two errors before
// the step are given, the loop may still be settling from an earlier
// disturbance, and the first equation becomes
//   e_2 + e_1 = (1 + c - G)(e_1 + e_0) - c (e_0 + e_(-1)).
// An offset of the given level from the settled one is fitted with G and c.
struct StepFit {
    double gain     = 0;  // G, fitted with the carry
    double carry    = 0;  // c
    double base     = 0;  // settled level less the given one
    double gain_two = 0;  // -e_2 / e_1 of the step's own response
    double gain_raw = 0;  // -e_2 / e_1 as given
    double residual = 0;  // rms over the fitted equations, in the errors' unit
    int    errors   = 0;
};

struct StepErrors {
    std::vector<double> before;  // e_(-1) and e_0, or none
    std::vector<double> after;   // e_1 onwards
};

StepFit fit_step(const StepErrors& errors);

// Columns cycle, first, and error_ps. Cycles run by whole steps, 1 at the
// step, and those up to 0 come before it.
StepErrors read_step_errors(const Table& table);

// Share of the error that the injection carries into the next cycle, from a
// run with the pump off whose reference steps at step_time: the error at the
// injection nearest that time and the next one, about the error before
struct CarryFigures {
    double carry   = 0;
    double base    = 0;  // s
    double stepped = 0;  // s, about the base
    double next    = 0;  // s, about the base
    double first   = 0;  // s, the first error after the close, the release step
    std::optional<double> settling;  // s, base less the error before it
};

CarryFigures measure_carry(const std::vector<PhaseError>& errors, double step_time);
