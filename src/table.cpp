// ==============================================================================
// table.cpp    Reader and writer of ngspice wrdata files
// ==============================================================================

#include "table.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <cstring>
#include <fstream>

namespace {

// ---- Tokens ------------------------------------------------------------------

std::vector<std::string> split(const std::string& line)
{
    std::vector<std::string> tokens;
    std::size_t position = 0;
    while (true) {
        position = line.find_first_not_of(" \t\r", position);
        if (position == std::string::npos)
            break;
        std::size_t end = line.find_first_of(" \t\r", position);
        if (end == std::string::npos)
            end = line.size();
        tokens.push_back(line.substr(position, end - position));
        position = end;
    }
    return tokens;
}

bool parse_number(const std::string& token, double& value)
{
    char* end = nullptr;
    value = std::strtod(token.c_str(), &end);
    return end == token.c_str() + token.size() && std::isfinite(value);
}

std::string line_label(std::size_t number)
{
    return "line " + std::to_string(number) + ": ";
}

}  // namespace

// ---- Numbers in messages -----------------------------------------------------

std::string format_number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.6g", value);
    return text;
}

// ---- Table -------------------------------------------------------------------

std::size_t Table::rows() const
{
    return columns.empty() ? 0 : columns.front().size();
}

const std::vector<double>& Table::scale() const
{
    if (columns.empty())
        throw MeasureError("no columns");
    return columns.front();
}

const std::vector<double>& Table::column(const std::string& name) const
{
    const std::vector<double>* found = nullptr;
    for (std::size_t index = 1; index < names.size(); ++index) {
        if (names[index] != name)
            continue;
        if (found)
            throw MeasureError("column '" + name + "' appears twice");
        found = &columns[index];
    }
    if (!found)
        throw MeasureError("missing column '" + name + "'");
    return *found;
}

// ---- Reading -----------------------------------------------------------------

Table parse_table(std::istream& input)
{
    Table table;
    std::string line;
    std::size_t number = 0;
    bool have_names = false;

    while (std::getline(input, line)) {
        ++number;
        std::vector<std::string> tokens = split(line);
        if (tokens.empty())
            continue;

        if (!have_names) {
            double value;
            bool all_numbers = true;
            for (const std::string& token : tokens)
                all_numbers = all_numbers && parse_number(token, value);
            if (all_numbers)
                throw MeasureError(line_label(number)
                                   + "first line holds numbers, not column names");
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            have_names = true;
            continue;
        }

        if (tokens.size() != table.names.size())
            throw MeasureError(line_label(number) + std::to_string(tokens.size())
                               + " values, expected "
                               + std::to_string(table.names.size()));
        for (std::size_t index = 0; index < tokens.size(); ++index) {
            double value;
            if (!parse_number(tokens[index], value))
                throw MeasureError(line_label(number) + "'" + tokens[index]
                                   + "' is not a finite number");
            table.columns[index].push_back(value);
        }
    }

    if (!have_names)
        throw MeasureError("empty file");
    if (table.rows() == 0)
        throw MeasureError("no data rows below the column names");
    return table;
}

Table read_table(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError(std::string("cannot open: ") + std::strerror(errno));
    return parse_table(input);
}

// ---- Writing -----------------------------------------------------------------

void write_table(const std::string& path, const Table& table)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw MeasureError("cannot write " + path + ": " + std::strerror(errno));

    for (std::size_t index = 0; index < table.names.size(); ++index)
        std::fprintf(file, "%s%-16s", index ? " " : "", table.names[index].c_str());
    std::fputc('\n', file);
    for (std::size_t row = 0; row < table.rows(); ++row) {
        for (std::size_t index = 0; index < table.columns.size(); ++index)
            std::fprintf(file, "%s% .12e", index ? " " : "", table.columns[index][row]);
        std::fputc('\n', file);
    }

    if (std::fclose(file) != 0)
        throw MeasureError("cannot write " + path);
}

// ---- Checks ------------------------------------------------------------------

void require_increasing(const std::vector<double>& scale, const std::string& what)
{
    for (std::size_t row = 1; row < scale.size(); ++row)
        if (!(scale[row] > scale[row - 1]))
            throw MeasureError(what + " does not increase at data row "
                               + std::to_string(row + 1) + " ("
                               + format_number(scale[row - 1]) + " then "
                               + format_number(scale[row]) + ")");
}
