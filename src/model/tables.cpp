// ==============================================================================
// tables.cpp    Line and pump tables of the loop model
// ==============================================================================

#include "tables.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstring>
#include <fstream>
#include <sstream>

namespace {

constexpr double grid_tolerance = 1e-3;  // V, for the table's ends
constexpr double window_low     = 0.25;  // V, where the ring must run
constexpr double window_high    = 0.45;

std::string band_label(int band)
{
    return "band " + std::to_string(band);
}

// Column by name at any position, the first one included
const std::vector<double>& named_column(const Table& table, const std::string& name,
                                        const std::string& what)
{
    const std::vector<double>* found = nullptr;
    for (std::size_t index = 0; index < table.names.size(); ++index) {
        if (table.names[index] != name)
            continue;
        if (found)
            throw MeasureError(what + ": column '" + name + "' appears twice");
        found = &table.columns[index];
    }
    if (!found)
        throw MeasureError(what + ": missing column '" + name + "'");
    return *found;
}

void require_span(const std::vector<double>& vctrl, double vdd, const std::string& what)
{
    if (vctrl.size() < 2)
        throw MeasureError(what + " has " + std::to_string(vctrl.size())
                           + " row, at least 2 needed");
    if (std::fabs(vctrl.front()) > grid_tolerance)
        throw MeasureError(what + " starts at vctrl " + format_number(vctrl.front())
                           + " V, not at 0 V");
    if (vctrl.back() < vdd - grid_tolerance)
        throw MeasureError(what + " ends at vctrl " + format_number(vctrl.back())
                           + " V, below vdd " + format_number(vdd) + " V");
}

// Segment of an increasing grid that holds value, after clamping to the grid
std::size_t segment(const std::vector<double>& grid, double& value)
{
    value = std::clamp(value, grid.front(), grid.back());
    auto above = std::upper_bound(grid.begin(), grid.end(), value);
    std::size_t index = above == grid.begin() ? 0 : (above - grid.begin()) - 1;
    return std::min(index, grid.size() - 2);
}

double interpolate(const std::vector<double>& grid, const std::vector<double>& values,
                   double value)
{
    std::size_t index = segment(grid, value);
    double share = (value - grid[index]) / (grid[index + 1] - grid[index]);
    return values[index] + share * (values[index + 1] - values[index]);
}

void require_vdd(double vdd)
{
    if (!(vdd > 0))
        throw MeasureError("vdd " + format_number(vdd) + " V is not positive");
}

// 0 to vdd in steps, with vdd itself as the last point
std::vector<double> vctrl_grid(double vdd, double step)
{
    std::vector<double> grid;
    for (int index = 0; index * step < vdd - 1e-9; ++index)
        grid.push_back(index * step);
    grid.push_back(vdd);
    return grid;
}

}  // namespace

// ---- Reading -----------------------------------------------------------------

Table read_model_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(path + ": cannot open: " + std::strerror(errno));

    std::ostringstream kept;
    std::string line;
    while (std::getline(input, line)) {
        std::size_t first = line.find_first_not_of(" \t");
        if (first != std::string::npos && line[first] == '#')
            line.clear();
        kept << line << '\n';
    }

    std::istringstream text(kept.str());
    try {
        return parse_table(text);
    } catch (const MeasureError& error) {
        throw MeasureError(path + ": " + error.what());
    }
}

namespace {

// Where two rows run, the period must fall as vctrl rises, and each band
// must be faster than the band below at the same vctrl. A table that breaks
// either would let the loop or the band search run the wrong way. Next to a
// band of one row, the two bands are compared at its level.
void check_line_shape(const LineModel& line)
{
    for (int band = 0; band < model_bands; ++band) {
        if (!line.full(band))
            continue;
        const std::vector<double>& grid = line.vctrl(band);
        const std::vector<double>& values = line.periods(band);
        for (std::size_t row = 1; row < grid.size(); ++row)
            if (values[row] > 0 && values[row - 1] > 0 && !(values[row] < values[row - 1]))
                throw MeasureError("line table: " + band_label(band)
                                   + ": the period does not fall from vctrl "
                                   + format_number(grid[row - 1]) + " to " + format_number(grid[row])
                                   + " V");
    }

    for (int band = 1; band < model_bands; ++band) {
        if (line.levels(band).empty() || line.levels(band - 1).empty())
            continue;
        std::vector<double> grid, faster;
        if (line.full(band) && line.full(band - 1)) {
            grid   = line.vctrl(band);
            faster = line.periods(band);
        } else {
            grid   = {line.full(band) ? line.levels(band - 1).front() : line.levels(band).front()};
            faster = {line.period(band, grid.front())};
        }

        for (std::size_t row = 0; row < grid.size(); ++row) {
            if (!(faster[row] > 0))
                continue;
            double below = line.period(band - 1, grid[row]);
            if (below > 0 && !(faster[row] < below))
                throw MeasureError("line table: " + band_label(band) + " is not faster than "
                                   + band_label(band - 1) + " at vctrl "
                                   + format_number(grid[row]) + " V");
        }
    }
}

// A band of one row serves the band search alone, so its row must lie at
// vdd/2, where preset holds vctrl, and the ring must run there.
void require_search_level(const LineModel& line, int band, bool full_needed)
{
    double level = line.levels(band).front();
    std::string held = band_label(band) + " holds vctrl " + format_number(level) + " V alone";
    if (full_needed)
        throw MeasureError("line table: " + held + ", and this command needs its rows from 0 V to vdd");
    if (std::fabs(level - line.vdd() / 2) > search_level_tolerance)
        throw MeasureError("line table: " + held + ", but a band of one row serves the band "
                           "search, which runs at vdd/2 = " + format_number(line.vdd() / 2) + " V");
    if (!(line.period(band, level) > 0))
        throw MeasureError("line table: " + held + ", where it does not run");
}

}  // namespace

LineModel read_line_model(const Table& table, double vdd, int only_band)
{
    return read_line_model(table, vdd, only_band < 0 ? std::vector<int>{}
                                                     : std::vector<int>{only_band});
}

LineModel read_line_model(const Table& table, double vdd, const std::vector<int>& only_bands)
{
    require_vdd(vdd);
    const std::vector<double>& codes  = named_column(table, "band", "line table");
    const std::vector<double>& vctrl  = named_column(table, "vctrl", "line table");
    const std::vector<double>& period = named_column(table, "period", "line table");

    LineModel line;
    line.vdd_ = vdd;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        double code = std::round(codes[row]);
        if (std::fabs(codes[row] - code) > 1e-9 || code < 0 || code >= model_bands)
            throw MeasureError("line table: data row " + std::to_string(row + 1) + ": band "
                               + format_number(codes[row]) + " is not a code from 0 to 15");
        int band = static_cast<int>(code);
        if (period[row] < 0)
            throw MeasureError("line table: " + band_label(band) + " has a negative period at vctrl "
                               + format_number(vctrl[row]) + " V");
        if (!line.vctrl_[band].empty() && !(vctrl[row] > line.vctrl_[band].back()))
            throw MeasureError("line table: " + band_label(band)
                               + ": vctrl does not increase at data row "
                               + std::to_string(row + 1) + " ("
                               + format_number(line.vctrl_[band].back()) + " then "
                               + format_number(vctrl[row]) + " V)");
        line.vctrl_[band].push_back(vctrl[row]);
        line.period_[band].push_back(period[row]);
    }

    for (int band = 0; band < model_bands; ++band) {
        bool needed = only_bands.empty()
                   || std::find(only_bands.begin(), only_bands.end(), band) != only_bands.end();
        if (line.vctrl_[band].empty() && !needed)
            continue;
        if (line.vctrl_[band].empty())
            throw MeasureError("line table: " + band_label(band) + " is missing");
        if (line.vctrl_[band].size() == 1) {
            require_search_level(line, band, needed && !only_bands.empty());
            continue;
        }
        require_span(line.vctrl_[band], vdd, "line table: " + band_label(band));
        for (std::size_t row = 0; row < line.vctrl_[band].size(); ++row) {
            double level = line.vctrl_[band][row];
            if (line.period_[band][row] == 0 && level >= window_low - 1e-9
                && level <= window_high + 1e-9)
                throw MeasureError("line table: " + band_label(band)
                                   + " does not run at vctrl " + format_number(level)
                                   + " V, inside 0.25 to 0.45 V");
        }
    }
    check_line_shape(line);
    return line;
}

PumpModel read_pump_model(const Table& table, double vdd)
{
    require_vdd(vdd);
    PumpModel pump;
    pump.vctrl_ = named_column(table, "vctrl", "pump table");
    pump.up_    = named_column(table, "iup", "pump table");
    pump.down_  = named_column(table, "idn", "pump table");

    for (std::size_t row = 1; row < pump.vctrl_.size(); ++row)
        if (!(pump.vctrl_[row] > pump.vctrl_[row - 1]))
            throw MeasureError("pump table: vctrl does not increase at data row "
                               + std::to_string(row + 1) + " ("
                               + format_number(pump.vctrl_[row - 1]) + " then "
                               + format_number(pump.vctrl_[row]) + " V)");
    require_span(pump.vctrl_, vdd, "pump table");
    for (std::size_t row = 0; row < pump.vctrl_.size(); ++row)
        if (pump.up_[row] < 0 || pump.down_[row] < 0)
            throw MeasureError("pump table: negative current at vctrl "
                               + format_number(pump.vctrl_[row])
                               + " V, where iup and idn are magnitudes");
    return pump;
}

// ---- Carry -------------------------------------------------------------------

namespace {

void require_carry(double carry, const std::string& what)
{
    if (!(std::fabs(carry) <= carry_limit))
        throw MeasureError(what + ": carry " + format_number(carry) + " lies outside -"
                           + format_number(carry_limit) + " to " + format_number(carry_limit));
}

}  // namespace

CarryTable uniform_carry(double carry)
{
    require_carry(carry, "carry");
    CarryTable table;
    table.fill(carry);
    return table;
}

CarryTable read_carry_table(const Table& table)
{
    const std::vector<double>& codes  = named_column(table, "band", "carry table");
    const std::vector<double>& shares = named_column(table, "carry", "carry table");
    if (table.rows() == 0)
        throw MeasureError("carry table has no data row");

    std::vector<std::pair<int, double>> listed;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        double code = std::round(codes[row]);
        if (std::fabs(codes[row] - code) > 1e-9 || code < 0 || code >= model_bands)
            throw MeasureError("carry table: data row " + std::to_string(row + 1) + ": band "
                               + format_number(codes[row]) + " is not a code from 0 to 15");
        int band = static_cast<int>(code);
        require_carry(shares[row], "carry table: " + band_label(band));
        for (const auto& entry : listed)
            if (entry.first == band)
                throw MeasureError("carry table: " + band_label(band) + " is listed twice");
        listed.emplace_back(band, shares[row]);
    }
    std::sort(listed.begin(), listed.end());

    CarryTable carry;
    for (int band = 0; band < model_bands; ++band) {
        auto above = std::find_if(listed.begin(), listed.end(),
                                  [&](const auto& entry) { return entry.first >= band; });
        if (above == listed.end())
            carry[band] = listed.back().second;
        else if (above == listed.begin() || above->first == band)
            carry[band] = above->second;
        else {
            auto below = above - 1;
            double share = double(band - below->first) / (above->first - below->first);
            carry[band] = below->second + share * (above->second - below->second);
        }
    }
    return carry;
}

// ---- Lookup ------------------------------------------------------------------

double LineModel::period(int band, double vctrl) const
{
    const std::vector<double>& grid = vctrl_[band];
    const std::vector<double>& values = period_[band];
    if (grid.empty())
        throw MeasureError("line table: " + band_label(band) + " is missing");
    if (grid.size() == 1) {
        if (std::fabs(vctrl - grid.front()) <= search_level_tolerance)
            return values.front();
        throw MeasureError("line table: " + band_label(band) + " holds vctrl "
                           + format_number(grid.front()) + " V alone, for the band search, "
                           "and the loop asks for its period at " + format_number(vctrl) + " V");
    }
    std::size_t index = segment(grid, vctrl);

    // A stopped row at either end of the segment stops the ring.
    if (values[index] == 0 || values[index + 1] == 0)
        return 0;
    double share = (vctrl - grid[index]) / (grid[index + 1] - grid[index]);
    return values[index] + share * (values[index + 1] - values[index]);
}

const std::vector<double>& LineModel::vctrl(int band) const
{
    if (vctrl_[band].empty())
        throw MeasureError("line table: " + band_label(band) + " is missing");
    if (!full(band))
        throw MeasureError("line table: " + band_label(band) + " holds vctrl "
                           + format_number(vctrl_[band].front()) + " V alone, for the band "
                           "search, and its rows from 0 V to vdd are needed here");
    return vctrl_[band];
}

const std::vector<double>& LineModel::periods(int band) const
{
    vctrl(band);
    return period_[band];
}

double LineModel::frequency(int band, double vctrl) const
{
    double value = period(band, vctrl);
    return value > 0 ? 1 / value : 0;
}

double PumpModel::up(double vctrl) const
{
    return interpolate(vctrl_, up_, vctrl);
}

double PumpModel::down(double vctrl) const
{
    return interpolate(vctrl_, down_, vctrl);
}

// ---- Synthetic tables --------------------------------------------------------

Table synthetic_line(const SyntheticLine& line)
{
    require_vdd(line.vdd);
    Table table;
    table.names = {"band", "vctrl", "period"};
    table.columns.assign(3, {});
    for (int band = 0; band < model_bands; ++band) {
        double middle = 1 / (line.band0_hz * std::pow(line.band_step, band));
        for (double vctrl : vctrl_grid(line.vdd, line.vctrl_step)) {
            table.columns[0].push_back(band);
            table.columns[1].push_back(vctrl);
            table.columns[2].push_back(middle * std::exp(-line.kline * (vctrl - 0.35)));
        }
    }
    return table;
}

Table synthetic_pump(const SyntheticPump& pump)
{
    require_vdd(pump.vdd);
    Table table;
    table.names = {"vctrl", "iup", "idn"};
    table.columns.assign(3, {});
    for (double vctrl : vctrl_grid(pump.vdd, pump.vctrl_step)) {
        double down = std::min(1.0, vctrl / pump.rolloff);
        double up   = std::min(1.0, (pump.vdd - vctrl) / pump.rolloff);
        table.columns[0].push_back(vctrl);
        table.columns[1].push_back(pump.current * up);
        table.columns[2].push_back(pump.current * down);
    }
    return table;
}
