// ------------------------------------------------------------------------------
// freqmeas.cpp  Mean frequency of a waveform column
// ------------------------------------------------------------------------------
#include "programs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);
    return tulip::run_freqmeas(arguments, std::cout, std::cerr);
}
