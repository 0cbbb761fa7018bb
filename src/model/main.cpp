// ==============================================================================
// main.cpp    Entry point of pelmodel
// ==============================================================================

#include "cli.hpp"
#include "close.hpp"
#include "figures.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::map<std::string, Command> controller_commands = {
        {"close",   {close_options, run_close}},
        {"switch",  {switch_options, run_switch}},
        {"figures", {{}, run_figures}},
        {"bands",   {{}, run_bands}},
        {"logic",   {{"--shifted-line"}, run_logic}},
    };
    return run_pelmodel(argc, argv, std::cout, std::cerr, controller_commands);
}
