// ==============================================================================
// step.hpp    Phase-error response of the closed loop
// ==============================================================================

#pragma once

#include "analog.hpp"

#include <vector>

enum class StepKind { phase, frequency };

struct StepSettings {
    int      ratio  = 18;
    int      band   = 0;
    double   error  = 0;   // s, own Nth edge minus reference at the first injection
    double   vctrl  = -1;  // V, start of a frequency step given by vctrl instead of error
    StepKind kind   = StepKind::phase;
    int      cycles = 10;
    bool     pump   = true;
    bool     inject = true;
};

struct StepResult {
    double                  vctrl_start = 0;
    std::vector<PhaseError> errors;
    std::vector<Cycle>      cycles;
    long                    events = 0;
};

StepResult step_response(const LineModel& line, const PumpModel& pump,
                         const LoopParameters& parameters, const StepSettings& settings);

// G read as -e2/e1 of a phase step, which is G - c with a carry c
double own_gain(const StepResult& result);

// Overshoots through zero before the errors settle: sign changes between
// successive errors beyond the tolerance, up to the first of the last run
// of errors within it
int overshoots(const std::vector<double>& errors, double tolerance);
