// ==============================================================================
// main.cpp    Entry point of pelmeas
// ==============================================================================

#include "cli.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    return run_pelmeas(argc, argv, std::cout, std::cerr);
}
