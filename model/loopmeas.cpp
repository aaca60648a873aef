// ------------------------------------------------------------------------------
// loopmeas.cpp  Locked-loop figures from a transistor run
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return tulip::run_loopmeas(arguments, std::cout, std::cerr);
}
