// ==============================================================================
// test_pump.cpp    Tests of pump mismatch and output resistance
// ==============================================================================

#include "check.hpp"
#include "pump.hpp"

#include <cmath>
#include <functional>

namespace {

using Current = std::function<double(double)>;

// Sweep from first in equal steps, so that 0.30 and 0.40 V fall between points
Table sweep(double first, double step, int points, const Current& up, const Current& down)
{
    Table table;
    table.names = {"v-sweep", "iup", "idn"};
    table.columns.assign(3, {});
    for (int index = 0; index < points; ++index) {
        double vctrl = first + step * index;
        table.columns[0].push_back(vctrl);
        table.columns[1].push_back(up(vctrl));
        table.columns[2].push_back(down(vctrl));
    }
    return table;
}

// 100 kOhm falling up side and 200 kOhm rising down side, both 40 uA at 0.35 V
const Current falling_up  = [](double v) { return 40e-6 - 1e-5 * (v - 0.35); };
const Current rising_down = [](double v) { return 40e-6 + 5e-6 * (v - 0.35); };

}  // namespace

// The mismatch run's draws and summary run with the pump's tests, from here
void test_mismatch(Check& check);

void test_pump(Check& check)
{
    test_mismatch(check);

    const PumpWindow window;

    // ---- Worst mismatch at the high end ---------------------------------------
    PumpFigures high = measure_pump(sweep(0.26, 0.03, 7, falling_up, rising_down), window);
    check.near("high end mismatch", high.mismatch_pct, 1.88087774, 1e-6);
    check.near("rout up", high.rout_up / 1e6, 0.1, 1e-9);
    check.near("rout down", high.rout_down / 1e6, 0.2, 1e-9);
    check.near("iup at the centre", high.iup_mid * 1e6, 40, 1e-9);
    check.near("idn at the centre", high.idn_mid * 1e6, 40, 1e-9);

    // ---- Worst mismatch at the low end ----------------------------------------
    Current raised_up = [](double v) { return falling_up(v) + 0.3e-6; };
    PumpFigures low = measure_pump(sweep(0.26, 0.03, 7, raised_up, rising_down), window);
    check.near("low end mismatch", low.mismatch_pct, 2.60707635, 1e-6);
    check.near("raised iup at the centre", low.iup_mid * 1e6, 40.3, 1e-9);

    // ---- Worst mismatch inside the window -------------------------------------
    Current bump_down = [](double v) {
        return rising_down(v) + (std::fabs(v - 0.35) < 1e-9 ? 2e-6 : 0.0);
    };
    PumpFigures bump = measure_pump(sweep(0.26, 0.03, 7, falling_up, bump_down), window);
    check.near("inner mismatch", bump.mismatch_pct, 4.87804878, 1e-6);
    check.near("rout down with a centred bump", bump.rout_down / 1e6, 0.2, 1e-9);

    // ---- Signed currents and a narrower window --------------------------------
    Current sunk_down = [](double v) { return -rising_down(v); };
    PumpFigures signed_down = measure_pump(sweep(0.26, 0.03, 7, falling_up, sunk_down), window);
    check.near("signed idn taken as magnitude", signed_down.mismatch_pct, 1.88087774, 1e-6);

    PumpWindow narrow{0.32, 0.38};
    PumpFigures inner = measure_pump(sweep(0.25, 0.01, 21, falling_up, rising_down), narrow);
    check.near("narrow window mismatch", inner.mismatch_pct, 1.12711334, 1e-6);

    // ---- Broken sweeps ---------------------------------------------------------
    check.fails("window not covered",
                [&] { measure_pump(sweep(0.32, 0.03, 6, falling_up, rising_down), window); },
                "does not cover");
    check.fails("too few points",
                [&] { measure_pump(sweep(0.25, 0.1, 3, falling_up, rising_down), window); },
                "1 points between");
    Table reversed = sweep(0.44, -0.03, 7, falling_up, rising_down);
    check.fails("decreasing sweep", [&] { measure_pump(reversed, window); },
                "vctrl does not increase");
    Table no_down = sweep(0.26, 0.03, 7, falling_up, rising_down);
    no_down.names[2] = "in";
    check.fails("missing idn", [&] { measure_pump(no_down, window); }, "missing column 'idn'");
    Current off = [](double) { return 0.0; };
    check.fails("dead pump", [&] { measure_pump(sweep(0.26, 0.03, 7, off, off), window); },
                "both zero");
}
