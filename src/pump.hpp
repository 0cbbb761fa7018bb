// ==============================================================================
// pump.hpp    Charge-pump current mismatch and output resistance
// ==============================================================================

#pragma once

#include "table.hpp"

struct PumpWindow {
    double low  = 0.30;  // V
    double high = 0.40;
};

struct PumpFigures {
    double mismatch_pct = 0;
    double rout_up      = 0;  // Ohm
    double rout_down    = 0;
    double iup_mid      = 0;  // A, at the window centre
    double idn_mid      = 0;
};

PumpFigures measure_pump(const Table& table, const PumpWindow& window);
