// ------------------------------------------------------------------------------
// text.cpp  Strict field splitting and number parsing
// ------------------------------------------------------------------------------
#include "text.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <sstream>

namespace tulip {

std::vector<std::string> split_fields(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> fields;
    std::string field;
    while (stream >> field)
        fields.push_back(field);
    return fields;
}

bool parse_number(const std::string& text, double& number)
{
    // Only decimal notation is accepted, so hexadecimal, nan and inf count as garbled.
    if (text.empty() || text.find_first_not_of("0123456789+-.eE") != std::string::npos)
        return false;
    char* end = nullptr;
    const double value = std::strtod(text.c_str(), &end);
    if (end != text.c_str() + text.size() || !std::isfinite(value))
        return false;
    number = value;
    return true;
}

bool parse_count(const std::string& text, long& count)
{
    if (text.empty() || text.find_first_not_of("0123456789+-") != std::string::npos)
        return false;
    errno = 0;
    char* end = nullptr;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end != text.c_str() + text.size() || errno == ERANGE)
        return false;
    count = value;
    return true;
}

std::string format_figure(double value, int digits)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.*g", digits, value);
    return buffer;
}

}  // namespace tulip
