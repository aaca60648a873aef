// ------------------------------------------------------------------------------
// monmeas.cpp  Monitor count against the divided clock
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return tulip::run_monmeas(arguments, std::cout, std::cerr);
}
