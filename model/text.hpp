// ------------------------------------------------------------------------------
// text.hpp  Strict field splitting and number parsing
// ------------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace tulip {

std::vector<std::string> split_fields(const std::string& line);
bool parse_number(const std::string& text, double& number);
bool parse_count(const std::string& text, long& count);
std::string format_figure(double value, int digits = 6);

}  // namespace tulip
