// ------------------------------------------------------------------------------
// waveform.hpp  Column table written by ngspice wrdata
// ------------------------------------------------------------------------------
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace tulip {

class Waveform {
public:
    static Waveform read_file(const std::string& path);
    static Waveform read(std::istream& input, const std::string& source);

    const std::vector<double>& time() const { return columns_.front(); }
    const std::vector<double>& column(const std::string& name) const;
    bool has(const std::string& name) const;
    std::size_t rows() const { return columns_.front().size(); }

private:
    std::string                      source_;
    std::vector<std::string>         names_;
    std::vector<std::vector<double>> columns_;
};

}  // namespace tulip
