// ==============================================================================
// test_gain.cpp    Tests of the loop gain, bandwidth and worst picks
// ==============================================================================

#include "check.hpp"

#include "gain.hpp"

#include <cmath>
#include <set>

void test_gain(Check& check)
{
    // ---- Gain --------------------------------------------------------------------
    check.near("gain of the design centre", loop_gain(4e-9, 1.3, 40e-6, 0.69e-12), 0.301449275, 1e-8);
    check.near("gain follows the capacitor", loop_gain(4e-9, 1.3, 40e-6, 1.38e-12), 0.150724638, 1e-8);

    // ---- Bandwidth ---------------------------------------------------------------
    // f_ref ln(1 / (1 - G)) / (2 pi): 14.19 MHz at G = 0.3
    check.near("bandwidth at G 0.3", loop_bandwidth(0.3, 250e6) / 1e6, 14.1916451, 1e-5);
    check.near("bandwidth at G 0.6", loop_bandwidth(0.6, 250e6) / 1e6, 36.4580498, 1e-5);
    check.near("bandwidth at the low end", loop_bandwidth(0.222, 250e6) / 1e6, 9.9881168, 1e-5);
    check.near("bandwidth at the high end", loop_bandwidth(0.395, 250e6) / 1e6, 19.9949069, 1e-5);
    check.near("bandwidth scales with f_ref", loop_bandwidth(0.3, 125e6) / 1e6, 7.0958226, 1e-5);
    check.fails("bandwidth above G 1", [] { loop_bandwidth(1.2, 250e6); }, "outside 0 to 1");
    check.fails("bandwidth of a negative gain", [] { loop_bandwidth(-0.1, 250e6); }, "outside 0 to 1");

    // ---- Bandwidth with a carry --------------------------------------------------
    // Roots 0.6 and 0.1 give c = 0.06 and 1 + c - G = 0.7, so G = 0.36, and
    // roots 0.7 and -0.05 give c = -0.035 and G = 0.315.
    check.near("dominant root of 0.6 and 0.1", dominant_root(0.36, 0.06), 0.6, 1e-12);
    check.near("dominant root of 0.7 and -0.05", dominant_root(0.315, -0.035), 0.7, 1e-12);
    check.near("bandwidth of root 0.6", loop_bandwidth(0.36, 0.06, 250e6) / 1e6, 20.3251058, 1e-5);
    check.near("bandwidth of root 0.7", loop_bandwidth(0.315, -0.035, 250e6) / 1e6, 14.1916451, 1e-5);
    check.near("dominant root without a carry", dominant_root(0.3, 0), 0.7, 1e-15);
    bool same = true;
    for (double gain : {0.222, 0.3, 0.301379, 0.395, 0.6})
        same = same && loop_bandwidth(gain, 0, 250e6) == loop_bandwidth(gain, 250e6)
                    && loop_bandwidth(gain, 250e6) == 250e6 * std::log(1 / (1 - gain)) / (2 * M_PI);
    check.truth("bandwidth at c 0 is exactly f_ref ln(1/(1 - G)) / (2 pi)", same);
    check.fails("complex roots", [] { dominant_root(0.9, 0.1); }, "complex roots");
    check.fails("carry beyond 0.5", [] { dominant_root(0.3, 0.6); }, "lies outside");
    check.fails("carry with a gain above 1", [] { loop_bandwidth(1.1, 0.04, 250e6); }, "outside 0 to 1");

    // ---- Worst picks, unequal values in both orders --------------------------------
    check.equal("largest last", index_of_largest({120, 80, 180}), 2);
    check.equal("largest first", index_of_largest({180, 80, 120}), 0);
    check.equal("smallest last", index_of_smallest({12.5, 17, 11}), 2);
    check.equal("smallest first", index_of_smallest({11, 17, 12.5}), 0);
    check.fails("largest of nothing", [] { index_of_largest({}); }, "no value");

    // ---- Chain of ratio changes ------------------------------------------------------
    auto changes = ratio_changes();
    std::set<std::pair<int, int>> distinct(changes.begin(), changes.end());
    check.equal("20 changes", changes.size(), 20);
    check.equal("20 distinct changes", distinct.size(), 20);
    bool chained = !changes.empty() && changes.front().first == 0;
    bool valid = true;
    for (std::size_t index = 0; index < changes.size(); ++index) {
        const auto& change = changes[index];
        valid = valid && change.first != change.second && change.first >= 0 && change.first < 5
             && change.second >= 0 && change.second < 5;
        if (index > 0)
            chained = chained && change.first == changes[index - 1].second;
    }
    check.truth("changes between codes 0 to 4", valid);
    check.truth("each change starts where the last ended", chained);
}
