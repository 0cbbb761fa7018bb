// ==============================================================================
// test_table.cpp    Tests of the wrdata reader
// ==============================================================================

#include "check.hpp"
#include "table.hpp"

#include <sstream>

namespace {

Table parse_text(const std::string& text)
{
    std::istringstream input(text);
    return parse_table(input);
}

}  // namespace

void test_table(Check& check)
{
    // ---- Well-formed file ------------------------------------------------------
    Table small = read_table(check.case_path("small.dat"));
    check.equal("small columns", small.names.size(), 3);
    check.equal("small rows, blank line skipped", small.rows(), 3);
    check.near("small scale", small.scale()[1], 1e-12, 1e-24);
    check.near("small column by name", small.column("v(a)")[0], -2.5, 0);
    check.near("small last value", small.column("v(a)")[2], 4.5, 0);
    check.near("small mx", small.column("mx")[1], 0.2, 1e-15);

    // ---- Round trip ------------------------------------------------------------
    Table written;
    written.names   = {"time", "fb"};
    written.columns = {{0, 1.25e-9, 2.5e-9}, {0.7, -1.0 / 3, 0}};
    write_table(check.work_path("round_trip.dat"), written);
    Table back = read_table(check.work_path("round_trip.dat"));
    check.equal("round trip rows", back.rows(), 3);
    check.near("round trip value", back.column("fb")[1], -1.0 / 3, 1e-12);
    check.near("round trip scale", back.scale()[2], 2.5e-9, 1e-20);

    // ---- Broken files ----------------------------------------------------------
    check.fails("missing file", [&] { read_table(check.case_path("absent.dat")); },
                "cannot open");
    check.fails("empty file", [&] { read_table(check.case_path("empty.dat")); },
                "empty file");
    check.fails("header only", [&] { read_table(check.case_path("header_only.dat")); },
                "no data rows");
    check.fails("no names", [&] { read_table(check.case_path("no_names.dat")); },
                "not column names");
    check.fails("wrong count", [&] { read_table(check.case_path("wrong_count.dat")); },
                "line 4: 2 values, expected 3");
    check.fails("non-numeric", [&] { read_table(check.case_path("non_numeric.dat")); },
                "line 3: '2.0000000x-01' is not a finite number");
    check.fails("extra value", [] { parse_text("t a\n0 1\n1 2 3\n"); },
                "line 3: 3 values, expected 2");
    check.fails("nan token", [] { parse_text("t a\n0 nan\n"); }, "'nan'");
    check.fails("inf token", [] { parse_text("t a\n0 1\n1 -inf\n"); }, "'-inf'");
    check.fails("overflow", [] { parse_text("t a\n0 1e999\n"); }, "'1e999'");

    // ---- Columns ---------------------------------------------------------------
    check.fails("missing column", [&] { small.column("fb"); }, "missing column 'fb'");
    check.fails("scale not found by name", [&] { small.column("time"); },
                "missing column 'time'");
    Table twice = parse_text("t a a\n0 1 2\n");
    check.fails("duplicate column", [&] { twice.column("a"); }, "appears twice");

    // ---- Scale order -----------------------------------------------------------
    Table unsorted = read_table(check.case_path("unsorted_time.dat"));
    check.fails("unsorted scale", [&] { require_increasing(unsorted.scale(), "time"); },
                "time does not increase at data row 3");
    Table repeated = parse_text("t a\n0 1\n1e-12 2\n1e-12 3\n");
    check.fails("repeated time", [&] { require_increasing(repeated.scale(), "time"); },
                "data row 3");
    bool sorted_passes = true;
    try {
        require_increasing(small.scale(), "time");
    } catch (const MeasureError&) {
        sorted_passes = false;
    }
    check.truth("sorted scale passes", sorted_passes);
}
