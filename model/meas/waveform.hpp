#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace aboc {

class MeasureError : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

// A record too short for the measurement, which a longer run may cure
class TooShort : public MeasureError {
public:
    using MeasureError::MeasureError;
};

struct Waveform {
    std::vector<std::string> names;            // lower case, names[0] is "time"
    std::vector<std::vector<double>> columns;  // empty for columns not asked for

    const std::vector<double>& time() const { return columns.at(0); }
    const std::vector<double>& column(const std::string& name) const;
};

// An empty list of wanted names keeps every column.
Waveform parse_waveform(std::istream& in, const std::string& source,
                        const std::vector<std::string>& wanted = {});
Waveform read_waveform(const std::string& path,
                       const std::vector<std::string>& wanted = {});

}  // namespace aboc
