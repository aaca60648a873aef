// ------------------------------------------------------------------------------
// bandsum.cpp  Band coverage and overlap from a band table
// ------------------------------------------------------------------------------
#include "bands.hpp"
#include "programs.hpp"

#include <iostream>

int main(int argc, char** argv)
{
    const std::vector<std::string> arguments(argv + 1, argv + argc);

    // With --data the table is first measured from the band waveforms.
    if (!arguments.empty() && arguments.front() == "--data")
        return tulip::run_band_waves(arguments, std::cout, std::cerr);
    return tulip::run_bandsum(arguments, std::cout, std::cerr);
}
