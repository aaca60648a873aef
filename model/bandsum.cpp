// ------------------------------------------------------------------------------
// bandsum.cpp  Band coverage and overlap from a band table
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return tulip::run_bandsum(arguments, std::cout, std::cerr);
}
