// ==============================================================================
// mismatch.cpp    Seeded threshold draws and the mismatch run's summary
// ==============================================================================

#include "mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>
#include <set>
#include <sstream>

namespace {

constexpr double two_pi = 6.283185307179586476925;

std::string lower(std::string text)
{
    for (char& letter : text)
        letter = static_cast<char>(std::tolower(static_cast<unsigned char>(letter)));
    return text;
}

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> found;
    std::string word;
    while (stream >> word)
        found.push_back(word);
    return found;
}

std::string label(std::size_t number)
{
    return "line " + std::to_string(number) + ": ";
}

// Start of an inline comment ("$ " or ";" after a blank), or npos
std::size_t comment_start(const std::string& line)
{
    for (std::size_t index = 1; index < line.size(); ++index) {
        if (line[index - 1] != ' ' && line[index - 1] != '\t')
            continue;
        if (line[index] == ';')
            return index - 1;
        if (line[index] == '$'
            && (index + 1 == line.size() || line[index + 1] == ' ' || line[index + 1] == '\t'))
            return index - 1;
    }
    return std::string::npos;
}

std::string without_comment(const std::string& line)
{
    std::size_t start = comment_start(line);
    return start == std::string::npos ? line : line.substr(0, start);
}

// A whole positive count of fins or fingers
int count_value(const std::string& text, const std::string& what, std::size_t number)
{
    char* end = nullptr;
    double value = std::strtod(text.c_str(), &end);
    if (text.empty() || end != text.c_str() + text.size() || !std::isfinite(value)
        || value < 1 || value != std::floor(value) || value > 1e6)
        throw MeasureError(label(number) + what + "='" + text + "' is not a whole count");
    return static_cast<int>(value);
}

// ---- One device --------------------------------------------------------------

// Fins and fingers of a device card (name d g s b model key=value ...)
int device_fins(const std::string& card, std::size_t number)
{
    std::vector<std::string> tokens = words(card);
    if (tokens.size() < 6)
        throw MeasureError(label(number) + "device " + (tokens.empty() ? "" : tokens[0])
                           + " has " + std::to_string(tokens.size())
                           + " fields, at least 6 needed");
    if (tokens[5].find('=') != std::string::npos)
        throw MeasureError(label(number) + "device " + tokens[0] + " names no model");

    int nfin = 0, nf = 1;
    for (std::size_t index = 6; index < tokens.size(); ++index) {
        std::size_t equals = tokens[index].find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == tokens[index].size())
            throw MeasureError(label(number) + "device " + tokens[0] + ": '" + tokens[index]
                               + "' is not key=value");
        std::string key   = lower(tokens[index].substr(0, equals));
        std::string value = tokens[index].substr(equals + 1);
        if (key == "delvtrand")
            throw MeasureError(label(number) + "device " + tokens[0]
                               + " already has delvtrand");
        if (key == "m")
            throw MeasureError(label(number) + "device " + tokens[0]
                               + " has m=, which the draw does not scale for");
        if (key == "nfin")
            nfin = count_value(value, "nfin", number);
        else if (key == "nf")
            nf = count_value(value, "nf", number);
    }
    if (nfin == 0)
        throw MeasureError(label(number) + "device " + tokens[0] + " gives no nfin");
    return nfin * nf;
}

}  // namespace

// ---- Generator ---------------------------------------------------------------

std::uint64_t Gaussian::next_integer()
{
    std::uint64_t value = (state_ += 0x9E3779B97F4A7C15ull);
    value = (value ^ (value >> 30)) * 0xBF58476D1CE4E5B9ull;
    value = (value ^ (value >> 27)) * 0x94D049BB133111EBull;
    return value ^ (value >> 31);
}

double Gaussian::next_uniform()
{
    return (static_cast<double>(next_integer() >> 11) + 0.5) * 0x1.0p-53;
}

double Gaussian::next()
{
    if (has_spare_) {
        has_spare_ = false;
        return spare_;
    }
    double radius = std::sqrt(-2 * std::log(next_uniform()));
    double angle  = two_pi * next_uniform();
    spare_     = radius * std::sin(angle);
    has_spare_ = true;
    return radius * std::cos(angle);
}

// ---- Netlist -----------------------------------------------------------------

DrawResult draw_netlist(const std::string& netlist, const DrawSettings& settings)
{
    if (settings.cells.empty())
        throw MeasureError("no subcircuit named for the draw");
    if (!(settings.sigma_one_fin > 0) || !std::isfinite(settings.sigma_one_fin))
        throw MeasureError("sigma " + format_number(settings.sigma_one_fin) + " V is not positive");
    std::map<std::string, int> found;
    for (const std::string& cell : settings.cells)
        found[lower(cell)] = 0;

    std::vector<std::string> lines;
    {
        std::istringstream stream(netlist);
        std::string line;
        while (std::getline(stream, line))
            lines.push_back(line);
    }

    Gaussian gaussian(settings.seed);
    DrawResult result;
    std::string inside;
    std::size_t inside_line = 0;
    bool drawing = false;

    for (std::size_t index = 0; index < lines.size(); ++index) {
        std::size_t number = index + 1;
        std::vector<std::string> tokens = words(without_comment(lines[index]));
        std::string first = tokens.empty() ? "" : lower(tokens[0]);

        if (first == ".subckt") {
            if (!inside.empty())
                throw MeasureError(label(number) + ".subckt inside " + inside);
            if (tokens.size() < 2)
                throw MeasureError(label(number) + ".subckt without a name");
            inside      = lower(tokens[1]);
            inside_line = number;
            drawing     = found.count(inside) > 0;
            if (drawing)
                ++found[inside];
        } else if (first == ".ends") {
            if (inside.empty())
                throw MeasureError(label(number) + ".ends outside a subcircuit");
            inside.clear();
            drawing = false;
        } else if (drawing && !first.empty() && (first[0] == 'n' || first[0] == 'm')) {
            // The card runs on over its continuation lines, and the draw goes
            // on the last of them, ahead of any comment.
            std::size_t last = index;
            std::string card = without_comment(lines[index]);
            while (last + 1 < lines.size()) {
                std::vector<std::string> next = words(lines[last + 1]);
                if (next.empty() || next[0][0] != '+')
                    break;
                ++last;
                card += " " + without_comment(lines[last]).substr(lines[last].find('+') + 1);
            }
            int fins = device_fins(card, number);
            double delvt = settings.sigma_one_fin / std::sqrt(static_cast<double>(fins))
                         * gaussian.next();

            std::string& target = lines[last];
            std::size_t start = comment_start(target);
            std::string body = start == std::string::npos ? target : target.substr(0, start);
            std::string tail = start == std::string::npos ? "" : target.substr(start);
            while (!body.empty() && (body.back() == ' ' || body.back() == '\t' || body.back() == '\r'))
                body.pop_back();
            char text[48];
            std::snprintf(text, sizeof text, " delvtrand=%.6e", delvt);
            target = body + text + tail;
            ++result.devices;
            index = last;
        } else if (drawing && !first.empty() && first[0] == 'x') {
            throw MeasureError(label(number) + "instance " + tokens[0] + " inside " + inside
                               + " would share one draw between its copies");
        }
    }
    if (!inside.empty())
        throw MeasureError(label(inside_line) + ".subckt " + inside + " has no .ends");
    for (const auto& [cell, count] : found)
        if (count != 1)
            throw MeasureError("subcircuit " + cell + " is defined " + std::to_string(count)
                               + " times, once needed");
    if (result.devices == 0)
        throw MeasureError("no device to draw in the named subcircuits");

    for (const std::string& line : lines)
        result.text += line + "\n";
    return result;
}

// ---- Summary of the runs -----------------------------------------------------

MonteCarloFigures summarise_runs(const Table& table, int runs)
{
    const std::vector<double>& seeds    = table.scale();
    const std::vector<double>& mismatch = table.column("mismatch_pct");
    const std::vector<double>& up       = table.column("iup_ua");
    const std::vector<double>& down     = table.column("idn_ua");
    const std::vector<double>& icp      = table.column("icp_ua");
    const std::vector<double>* margins[] = {
        &table.column("casc_up_margin_mv"), &table.column("casc_dn_margin_mv"),
        &table.column("boost_up_margin_mv"), &table.column("boost_dn_margin_mv")};

    if (static_cast<int>(table.rows()) != runs)
        throw MeasureError(std::to_string(table.rows()) + " runs, expected "
                           + std::to_string(runs));
    std::set<double> seen;
    for (std::size_t row = 0; row < table.rows(); ++row) {
        double seed = seeds[row];
        if (seed < 0 || seed != std::floor(seed))
            throw MeasureError("seed " + format_number(seed) + " is not a whole number");
        if (!seen.insert(seed).second)
            throw MeasureError("seed " + format_number(seed) + " appears twice");
        if (mismatch[row] < 0)
            throw MeasureError("seed " + format_number(seed) + " has a negative mismatch_pct");
        if (!(up[row] > 0) || !(down[row] > 0) || !(icp[row] > 0))
            throw MeasureError("seed " + format_number(seed) + " has a current that is not positive");
    }

    auto mean_sigma = [runs](const std::vector<double>& values, double& mean, double& sigma) {
        mean = 0;
        for (double value : values)
            mean += value;
        mean /= runs;
        double sum = 0;
        for (double value : values)
            sum += (value - mean) * (value - mean);
        sigma = runs > 1 ? std::sqrt(sum / (runs - 1)) : 0;
    };

    MonteCarloFigures figures;
    figures.runs = runs;
    std::size_t worst = 0;
    for (std::size_t row = 1; row < table.rows(); ++row)
        if (mismatch[row] > mismatch[worst])
            worst = row;
    figures.mismatch_worst = mismatch[worst];
    figures.worst_seed     = seeds[worst];
    mean_sigma(mismatch, figures.mismatch_mean, figures.mismatch_sigma);

    std::vector<double> signed_mismatch;
    for (std::size_t row = 0; row < table.rows(); ++row)
        signed_mismatch.push_back(200 * (up[row] - down[row]) / (up[row] + down[row]));
    mean_sigma(signed_mismatch, figures.signed_mean, figures.signed_sigma);
    mean_sigma(icp, figures.icp_mean, figures.icp_sigma);

    double* least[] = {&figures.casc_up_least, &figures.casc_dn_least,
                       &figures.boost_up_least, &figures.boost_dn_least};
    figures.margin_least = margins[0]->front();
    figures.margin_seed  = seeds.front();
    for (int kind = 0; kind < 4; ++kind) {
        const std::vector<double>& values = *margins[kind];
        *least[kind] = *std::min_element(values.begin(), values.end());
        for (std::size_t row = 0; row < table.rows(); ++row)
            if (values[row] < figures.margin_least) {
                figures.margin_least = values[row];
                figures.margin_seed  = seeds[row];
            }
    }
    return figures;
}
