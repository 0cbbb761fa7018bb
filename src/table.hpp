// ==============================================================================
// table.hpp    Columns of an ngspice wrdata file
// ==============================================================================

#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Table {
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;

    std::size_t                rows() const;
    const std::vector<double>& scale() const;
    const std::vector<double>& column(const std::string& name) const;
};

std::string format_number(double value);

Table parse_table(std::istream& input);
Table read_table(const std::string& path);
void  write_table(const std::string& path, const Table& table);

// Throws unless every value is larger than the one before it.
void require_increasing(const std::vector<double>& scale, const std::string& what);
