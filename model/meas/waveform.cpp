#include "waveform.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace aboc {

namespace {

std::string lower(std::string text)
{
    std::transform(text.begin(), text.end(), text.begin(),
                   [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return text;
}

std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

bool blank(const std::string& line)
{
    return std::all_of(line.begin(), line.end(),
                       [](unsigned char c) { return std::isspace(c); });
}

std::string where(const std::string& source, long line_number)
{
    return source + ":" + std::to_string(line_number) + ": ";
}

MeasureError missing_column(const std::string& name, const std::vector<std::string>& names)
{
    std::string known;
    for (const auto& entry : names)
        known += " " + entry;
    return MeasureError("no column '" + name + "' (columns:" + known + ")");
}

}  // namespace

const std::vector<double>& Waveform::column(const std::string& name) const
{
    auto found = std::find(names.begin(), names.end(), lower(name));
    if (found == names.end())
        throw missing_column(name, names);

    const auto& values = columns.at(found - names.begin());
    if (values.size() != time().size())
        throw MeasureError("column '" + name + "' was not loaded");
    return values;
}

Waveform parse_waveform(std::istream& in, const std::string& source,
                        const std::vector<std::string>& wanted)
{
    Waveform wave;
    std::string line;
    long line_number = 0;

    // HEADER
    while (wave.names.empty()) {
        if (!std::getline(in, line))
            throw MeasureError(source + ": empty file, no header line");
        ++line_number;
        if (blank(line))
            continue;
        for (const auto& word : split(line))
            wave.names.push_back(lower(word));
    }
    if (wave.names[0] != "time")
        throw MeasureError(where(source, line_number) + "first column is '" + wave.names[0] +
                           "', expected 'time' (wrdata of a transient run with wr_vecnames and "
                           "wr_singlescale)");
    if (wave.names.size() < 2)
        throw MeasureError(where(source, line_number) + "header holds no signal after time");

    std::vector<bool> keep(wave.names.size(), wanted.empty());
    keep[0] = true;
    for (const auto& name : wanted) {
        auto found = std::find(wave.names.begin(), wave.names.end(), lower(name));
        if (found == wave.names.end())
            throw missing_column(name, wave.names);
        keep[found - wave.names.begin()] = true;
    }
    wave.columns.resize(wave.names.size());

    // ROWS
    const std::size_t width = wave.names.size();
    std::vector<double> row(width);
    while (std::getline(in, line)) {
        ++line_number;
        if (blank(line))
            continue;

        const char* cursor = line.c_str();
        std::size_t count = 0;
        while (true) {
            while (std::isspace(static_cast<unsigned char>(*cursor)))
                ++cursor;
            if (*cursor == '\0')
                break;
            char* end = nullptr;
            errno = 0;
            const double value = std::strtod(cursor, &end);
            const bool separated = *end == '\0' || std::isspace(static_cast<unsigned char>(*end));
            // ngspice writes subnormal values such as 3.39e-312, which strtod flags with ERANGE
            // while returning the number; only an overflow is refused
            const bool overflow = errno == ERANGE && std::fabs(value) > 1.0;
            if (end == cursor || !separated || overflow || !std::isfinite(value)) {
                const char* stop = cursor;
                while (*stop != '\0' && !std::isspace(static_cast<unsigned char>(*stop)))
                    ++stop;
                throw MeasureError(where(source, line_number) + "cannot read number '" +
                                   std::string(cursor, stop) + "'");
            }
            if (count < width)
                row[count] = value;
            ++count;
            cursor = end;
        }
        if (count != width)
            throw MeasureError(where(source, line_number) + std::to_string(count) +
                               " values, header has " + std::to_string(width));

        if (!wave.columns[0].empty() && !(row[0] > wave.columns[0].back()))
            throw MeasureError(where(source, line_number) + "time does not increase");

        for (std::size_t index = 0; index < width; ++index)
            if (keep[index])
                wave.columns[index].push_back(row[index]);
    }

    if (wave.columns[0].size() < 2)
        throw MeasureError(source + ": fewer than two rows of data");
    return wave;
}

Waveform read_waveform(const std::string& path, const std::vector<std::string>& wanted)
{
    std::ifstream in(path);
    if (!in)
        throw MeasureError(path + ": cannot open file");
    return parse_waveform(in, path, wanted);
}

}  // namespace aboc
