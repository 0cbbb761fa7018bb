// ==============================================================================
// test_cli.cpp    Tests of the pelmeas command line
// ==============================================================================

#include "check.hpp"

#include <cstdio>
#include <cstdlib>

namespace {

bool holds(const std::string& text, const std::string& part)
{
    return text.find(part) != std::string::npos;
}

void write_text(const std::string& path, const std::string& text)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    std::fputs(text.c_str(), file);
    std::fclose(file);
}

// Pump sweep of 100 and 200 kOhm sides, worst at 0.40 V
std::string pump_text()
{
    std::string text = "v-sweep iup idn\n";
    for (int index = 0; index <= 20; ++index) {
        double vctrl = 0.25 + 0.01 * index;
        char line[128];
        std::snprintf(line, sizeof line, "%.9e %.9e %.9e\n", vctrl,
                      40e-6 - 1e-5 * (vctrl - 0.35), 40e-6 + 5e-6 * (vctrl - 0.35));
        text += line;
    }
    return text;
}

}  // namespace

// The step fit's tests run with the command line's, from here
void test_fit(Check& check);

void test_cli(Check& check)
{
    test_fit(check);

    const std::string pump_file = check.work_path("pump.dat");
    write_text(pump_file, pump_text());

    // ---- Figures on stdout -----------------------------------------------------
    Outcome pump = run_command({"pump", pump_file});
    check.equal("pump status", pump.status, 0);
    check.truth("pump stdout well formed", pump.well_formed);
    check.equal("pump figure count", pump.figures.size(), 5);
    check.near("pump mismatch_pct", pump.figures["mismatch_pct"], 1.88088, 1e-5);
    check.near("pump rout_up_mohm", pump.figures["rout_up_mohm"], 0.1, 1e-6);
    check.near("pump rout_dn_mohm", pump.figures["rout_dn_mohm"], 0.2, 1e-6);
    check.near("pump iup_ua", pump.figures["iup_ua"], 40, 1e-4);
    check.near("pump idn_ua", pump.figures["idn_ua"], 40, 1e-4);
    check.truth("pump stderr quiet", pump.err.empty());

    Outcome narrow = run_command({"pump", pump_file, "--lo", "0.32", "--hi=0.38"});
    check.near("pump window options", narrow.figures["mismatch_pct"], 1.12711, 1e-5);

    // ---- Default file from SIGNOFF_DIR ----------------------------------------
    setenv("SIGNOFF_DIR", check.work_path("").c_str(), 1);
    check.near("default file", run_command({"pump"}).figures["mismatch_pct"], 1.88088, 1e-5);
    unsetenv("SIGNOFF_DIR");
    Outcome no_file = run_command({"pump"});
    check.equal("no file status", no_file.status, 2);
    check.truth("no file reason", holds(no_file.err, "SIGNOFF_DIR is not set"));

    // ---- Failures --------------------------------------------------------------
    const std::string absent = check.work_path("absent.dat");
    Outcome missing = run_command({"line", absent});
    check.equal("missing file status", missing.status, 2);
    check.truth("missing file message",
                holds(missing.err, "pelmeas: " + absent + ": cannot open"));
    check.truth("missing file stdout empty", missing.out.empty());
    Outcome levels = run_command({"line", absent, "--levels", "mid"});
    check.equal("unknown line levels status", levels.status, 2);
    check.truth("unknown line levels message", holds(levels.err, "neither full nor below-vdd"));

    Outcome garbled = run_command({"loop", check.case_path("wrong_count.dat"), "--ratio", "10",
                           "--vdd", "0.7"});
    check.equal("garbled status", garbled.status, 2);
    check.truth("garbled message", holds(garbled.err, "wrong_count.dat: line 4"));

    Outcome columns = run_command({"loop", check.case_path("small.dat"), "--ratio", "10", "--vdd", "0.7"});
    check.truth("missing column message", holds(columns.err, "missing column 'refpd'"));
    check.equal("missing column status", columns.status, 2);

    check.equal("no subcommand", run_command({}).status, 2);
    check.equal("unknown subcommand", run_command({"lines", pump_file}).status, 2);
    Outcome option = run_command({"pump", pump_file, "--ratio", "10"});
    check.equal("unknown option status", option.status, 2);
    check.truth("unknown option message", holds(option.err, "unknown option --ratio"));
    Outcome required = run_command({"loop", pump_file, "--vdd", "0.7"});
    check.truth("required option", holds(required.err, "--ratio is required"));
    Outcome not_number = run_command({"pick", pump_file, "--freq", "3GHz", "--error-ps", "40"});
    check.equal("non-numeric option status", not_number.status, 2);
    check.truth("non-numeric option message", holds(not_number.err, "'3GHz' is not a number"));
    check.equal("fractional ratio", run_command({"loop", pump_file, "--ratio", "9.5", "--vdd", "0.7"}).status, 2);
    check.equal("help", run_command({"--help"}).status, 0);
}
