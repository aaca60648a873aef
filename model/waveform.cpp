// ------------------------------------------------------------------------------
// waveform.cpp  Column table written by ngspice wrdata
// ------------------------------------------------------------------------------
#include "waveform.hpp"

#include "measure.hpp"
#include "text.hpp"

#include <algorithm>
#include <fstream>

namespace tulip {

Waveform Waveform::read_file(const std::string& path)
{
    std::ifstream input(path);
    if (!input)
        throw MeasureError("cannot open " + path);
    return read(input, path);
}

Waveform Waveform::read(std::istream& input, const std::string& source)
{
    Waveform table;
    table.source_ = source;
    std::string line;
    std::size_t number = 0;

    // Header of column names
    while (table.names_.empty() && std::getline(input, line)) {
        ++number;
        table.names_ = split_fields(line);
    }
    if (table.names_.empty())
        throw MeasureError(source + " is empty");
    if (table.names_.front() != "time")
        throw MeasureError(source + " line " + std::to_string(number) +
                           ": first column is '" + table.names_.front() + "', not 'time'");
    for (std::size_t i = 0; i < table.names_.size(); ++i)
        for (std::size_t j = 0; j < i; ++j)
            if (table.names_[i] == table.names_[j])
                throw MeasureError(source + ": column '" + table.names_[i] + "' appears twice");
    table.columns_.resize(table.names_.size());

    // Rows of numbers
    while (std::getline(input, line)) {
        ++number;
        const std::vector<std::string> fields = split_fields(line);
        if (fields.empty())
            continue;
        const std::string where = source + " line " + std::to_string(number);
        if (fields.size() != table.names_.size())
            throw MeasureError(where + ": " + std::to_string(fields.size()) +
                               " fields, header has " + std::to_string(table.names_.size()));
        for (std::size_t i = 0; i < fields.size(); ++i) {
            double value = 0.0;
            if (!parse_number(fields[i], value))
                throw MeasureError(where + ": '" + fields[i] + "' is not a number");
            table.columns_[i].push_back(value);
        }

        const std::vector<double>& time = table.columns_.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw MeasureError(where + ": time goes backwards");
    }
    if (input.bad())
        throw MeasureError("read error in " + source);
    if (table.columns_.front().size() < 2)
        throw MeasureError(source + " holds fewer than two rows");
    return table;
}

const std::vector<double>& Waveform::column(const std::string& name) const
{
    const auto found = std::find(names_.begin(), names_.end(), name);
    if (found == names_.end())
        throw MeasureError(source_ + " has no column '" + name + "'");
    return columns_[static_cast<std::size_t>(found - names_.begin())];
}

bool Waveform::has(const std::string& name) const
{
    return std::find(names_.begin(), names_.end(), name) != names_.end();
}

}  // namespace tulip
