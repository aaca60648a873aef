// ------------------------------------------------------------------------------
// programs.hpp  Command-line entry points of the measurement programs
// ------------------------------------------------------------------------------
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace tulip {

int run_loopmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_freqmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_monmeas(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);
int run_bandsum(const std::vector<std::string>& arguments, std::ostream& out, std::ostream& err);

}  // namespace tulip
