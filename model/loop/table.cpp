#include "table.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace aboc::model {

namespace {

struct KeyProblem {
    std::string key;
    std::string message;
};

[[noreturn]] void problem(const std::string& key, const std::string& message)
{
    throw KeyProblem{key, message};
}

enum class Kind { word, number };

struct KeySpec {
    std::string key;
    Kind kind;
    std::size_t count;  // exact count, or the least count when at_least is set
    bool at_least = false;
};

std::vector<KeySpec> key_specs()
{
    std::vector<KeySpec> specs = {
        {"corner", Kind::word, 1},
        {"vdd", Kind::number, 1},
        {"temp_c", Kind::number, 1},
        {"ref_hz", Kind::number, 1},
        {"ratio", Kind::number, 1},
        {"step_s", Kind::number, 1},
        {"amp_trip_v", Kind::number, 1},
        {"icp_up_a", Kind::number, 4},
        {"icp_dn_a", Kind::number, 4},
        {"pump_vmin_v", Kind::number, 1},
        {"pump_vmax_v", Kind::number, 1},
        {"pfd_reset_s", Kind::number, 1},
        {"late_s", Kind::number, 1},
        {"filter_r_ohm", Kind::number, 1},
        {"filter_c1_f", Kind::number, 1},
        {"filter_c2_f", Kind::number, 1},
        {"cvctrl_f", Kind::number, 1},
        {"park_v", Kind::number, 1},
        {"park_r_ohm", Kind::number, 1},
        {"div_max_hz", Kind::number, 1},
        {"rail_settle_s", Kind::number, 1},
        {"rail_slow_settle_s", Kind::number, 1},
        {"tone_hz", Kind::number, 10, true},
        {"rail_gain", Kind::number, 1, true},
        {"out_delay_vddclk_s_v", Kind::number, 1},
        {"out_delay_vdd_s_v", Kind::number, 1},
        {"fb_delay_vddclk_s_v", Kind::number, 1},
        {"fb_delay_vdd_s_v", Kind::number, 1},
    };
    for (const std::string mode : {"dual", "single"}) {
        specs.push_back({mode + "_ref_code", Kind::number, 1});
        specs.push_back({mode + "_vctrl_v", Kind::number, 3, true});
        specs.push_back({mode + "_freq_hz", Kind::number, 1, true});
        specs.push_back({mode + "_bit_inv2", Kind::number, 6});
        specs.push_back({mode + "_trim", Kind::number, 2, true});
        specs.push_back({mode + "_amp_v", Kind::number, 1, true});
        specs.push_back({mode + "_push_hz_v", Kind::number, 1, true});
    }
    return specs;
}

// PARSING
std::vector<std::string> split(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    std::string word;
    while (stream >> word)
        words.push_back(word);
    return words;
}

// strtod alone would take "inf", "nan" and hex floats, which the format does not allow
double parse_number(const std::string& key, const std::string& text)
{
    const bool plain = !text.empty() &&
                       text.find_first_not_of("0123456789+-.eE") == std::string::npos;
    char* end = nullptr;
    const double value = plain ? std::strtod(text.c_str(), &end) : 0.0;
    if (!plain || end != text.c_str() + text.size() || !std::isfinite(value))
        problem(key, "value '" + text + "' is not a number");
    return value;
}

struct Entry {
    long line = 0;  // 0 for an override
    std::vector<std::string> values;
};

using Entries = std::map<std::string, Entry>;

class Reader {
public:
    explicit Reader(const Entries& entries) : entries_(entries) {}

    const std::string& word(const std::string& key) const { return entries_.at(key).values[0]; }

    std::vector<double> numbers(const std::string& key) const
    {
        std::vector<double> values;
        for (const std::string& text : entries_.at(key).values)
            values.push_back(parse_number(key, text));
        return values;
    }

    double number(const std::string& key) const { return numbers(key)[0]; }

    int integer(const std::string& key) const
    {
        const double value = number(key);
        if (value != std::floor(value) || std::fabs(value) > 1e9)
            problem(key, "value must be an integer");
        return static_cast<int>(value);
    }

    template <std::size_t n>
    std::array<double, n> fixed(const std::string& key) const
    {
        const std::vector<double> values = numbers(key);
        std::array<double, n> result{};
        for (std::size_t i = 0; i < n; ++i)
            result[i] = values[i];
        return result;
    }

private:
    const Entries& entries_;
};

ModeTable read_mode(const Reader& reader, const std::string& mode)
{
    ModeTable table;
    table.ref_code = reader.integer(mode + "_ref_code");
    table.vctrl_v = reader.numbers(mode + "_vctrl_v");
    table.freq_hz = reader.numbers(mode + "_freq_hz");
    table.bit_inv2 = reader.fixed<6>(mode + "_bit_inv2");
    table.trim = reader.numbers(mode + "_trim");
    table.amp_v = reader.numbers(mode + "_amp_v");
    table.push_hz_v = reader.numbers(mode + "_push_hz_v");
    return table;
}

Table fill(const Entries& entries, const std::string& source)
{
    const Reader reader(entries);
    Table table;
    table.source = source;
    table.corner = reader.word("corner");
    table.vdd = reader.number("vdd");
    table.temp_c = reader.number("temp_c");
    table.ref_hz = reader.number("ref_hz");
    table.ratio = reader.integer("ratio");
    table.step_s = reader.number("step_s");
    table.dual = read_mode(reader, "dual");
    table.single = read_mode(reader, "single");
    table.amp_trip_v = reader.number("amp_trip_v");
    table.icp_up_a = reader.fixed<4>("icp_up_a");
    table.icp_dn_a = reader.fixed<4>("icp_dn_a");
    table.pump_vmin_v = reader.number("pump_vmin_v");
    table.pump_vmax_v = reader.number("pump_vmax_v");
    table.pfd_reset_s = reader.number("pfd_reset_s");
    table.late_s = reader.number("late_s");
    table.filter_r_ohm = reader.number("filter_r_ohm");
    table.filter_c1_f = reader.number("filter_c1_f");
    table.filter_c2_f = reader.number("filter_c2_f");
    table.cvctrl_f = reader.number("cvctrl_f");
    table.park_v = reader.number("park_v");
    table.park_r_ohm = reader.number("park_r_ohm");
    table.div_max_hz = reader.number("div_max_hz");
    table.rail_settle_s = reader.number("rail_settle_s");
    table.rail_slow_settle_s = reader.number("rail_slow_settle_s");
    table.tone_hz = reader.numbers("tone_hz");
    table.rail_gain = reader.numbers("rail_gain");
    table.out_delay_vddclk_s_v = reader.number("out_delay_vddclk_s_v");
    table.out_delay_vdd_s_v = reader.number("out_delay_vdd_s_v");
    table.fb_delay_vddclk_s_v = reader.number("fb_delay_vddclk_s_v");
    table.fb_delay_vdd_s_v = reader.number("fb_delay_vdd_s_v");
    return table;
}

// CHECKS
void require(bool condition, const std::string& key, const std::string& message)
{
    if (!condition)
        problem(key, message);
}

void positive(double value, const std::string& key)
{
    require(value > 0, key, "must be positive");
}

void non_negative(double value, const std::string& key)
{
    require(value >= 0, key, "must not be negative");
}

void ascending(const std::vector<double>& values, const std::string& key)
{
    for (std::size_t i = 1; i < values.size(); ++i)
        require(values[i] > values[i - 1], key, "values must be ascending");
}

void same_count(std::size_t count, std::size_t expected, const std::string& key,
                const std::string& other)
{
    require(count == expected, key,
            "has " + std::to_string(count) + " values, " + other + " has " +
                std::to_string(expected));
}

void validate_mode(const ModeTable& mode, const std::string& name, const Table& table)
{
    require(mode.ref_code >= 0 && mode.ref_code <= 63, name + "_ref_code", "must be 0 to 63");
    require(mode.vctrl_v.size() >= 3, name + "_vctrl_v", "needs at least 3 values");
    ascending(mode.vctrl_v, name + "_vctrl_v");
    same_count(mode.freq_hz.size(), mode.vctrl_v.size(), name + "_freq_hz", name + "_vctrl_v");
    for (double f : mode.freq_hz)
        positive(f, name + "_freq_hz");
    for (double step : mode.bit_inv2)
        positive(step, name + "_bit_inv2");
    require(mode.trim.size() >= 2, name + "_trim", "needs at least 2 values");
    ascending(mode.trim, name + "_trim");
    for (double code : mode.trim)
        require(code == std::floor(code) && code >= 0 && code <= 31, name + "_trim",
                "codes must be integers 0 to 31");
    same_count(mode.amp_v.size(), mode.trim.size(), name + "_amp_v", name + "_trim");
    for (double amplitude : mode.amp_v)
        non_negative(amplitude, name + "_amp_v");
    same_count(mode.push_hz_v.size(), table.tone_hz.size(), name + "_push_hz_v", "tone_hz");
}

void validate(const Table& table)
{
    require(!table.corner.empty(), "corner", "must not be empty");
    positive(table.vdd, "vdd");
    positive(table.ref_hz, "ref_hz");
    require(table.ratio >= 4 && table.ratio % 4 == 0, "ratio",
            "must be a positive multiple of 4 (the output is the oscillator / 4)");
    positive(table.step_s, "step_s");
    require(table.tone_hz.size() >= 10, "tone_hz", "needs at least 10 values");
    ascending(table.tone_hz, "tone_hz");
    for (double f : table.tone_hz)
        positive(f, "tone_hz");
    same_count(table.rail_gain.size(), table.tone_hz.size(), "rail_gain", "tone_hz");
    for (double gain : table.rail_gain)
        non_negative(gain, "rail_gain");
    validate_mode(table.dual, "dual", table);
    validate_mode(table.single, "single", table);
    positive(table.amp_trip_v, "amp_trip_v");
    for (double current : table.icp_up_a)
        positive(current, "icp_up_a");
    for (double current : table.icp_dn_a)
        positive(current, "icp_dn_a");
    require(table.pump_vmax_v > table.pump_vmin_v, "pump_vmax_v",
            "must lie above pump_vmin_v");
    non_negative(table.pfd_reset_s, "pfd_reset_s");
    positive(table.late_s, "late_s");
    positive(table.filter_r_ohm, "filter_r_ohm");
    positive(table.filter_c1_f, "filter_c1_f");
    non_negative(table.filter_c2_f, "filter_c2_f");
    non_negative(table.cvctrl_f, "cvctrl_f");
    positive(table.park_r_ohm, "park_r_ohm");
    positive(table.div_max_hz, "div_max_hz");
    non_negative(table.rail_settle_s, "rail_settle_s");
    non_negative(table.rail_slow_settle_s, "rail_slow_settle_s");
}

}  // namespace

// READER
Table parse_table(const std::string& text, const std::string& source, const Overrides& overrides)
{
    std::map<std::string, KeySpec> specs;
    for (const KeySpec& spec : key_specs())
        specs[spec.key] = spec;

    const auto error = [&](long line, const std::string& key, const std::string& message) {
        const std::string where = line > 0 ? source + ":" + std::to_string(line) : source;
        return TableError(where + ": key " + key + ": " + message);
    };

    Entries entries;
    std::istringstream stream(text);
    std::string line;
    long line_number = 0;
    while (std::getline(stream, line)) {
        ++line_number;
        const std::vector<std::string> words = split(line);
        if (words.empty() || words[0][0] == '#')
            continue;
        const std::string& key = words[0];
        if (specs.count(key) == 0)
            throw error(line_number, key, "unknown key");
        if (entries.count(key) != 0)
            throw error(line_number, key,
                        "given twice (first on line " + std::to_string(entries[key].line) + ")");
        entries[key] = {line_number, {words.begin() + 1, words.end()}};
    }

    for (const auto& [key, values] : overrides) {
        if (specs.count(key) == 0)
            throw error(0, key, "override of an unknown key");
        entries[key] = {0, values};
    }

    for (const KeySpec& spec : key_specs()) {
        const auto found = entries.find(spec.key);
        if (found == entries.end())
            throw error(0, spec.key, "missing");
        const std::size_t count = found->second.values.size();
        const bool right = spec.at_least ? count >= spec.count : count == spec.count;
        if (!right)
            throw error(found->second.line, spec.key,
                        "has " + std::to_string(count) + " values, needs " +
                            (spec.at_least ? "at least " : "") + std::to_string(spec.count));
    }

    try {
        Table table = fill(entries, source);
        validate(table);
        return table;
    } catch (const KeyProblem& found) {
        throw error(entries[found.key].line, found.key, found.message);
    }
}

Table read_table(const std::string& path, const Overrides& overrides)
{
    std::ifstream file(path);
    if (!file)
        throw TableError(path + ": cannot read the table");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw TableError(path + ": read error");
    return parse_table(text.str(), path, overrides);
}

void check_table(const Table& table)
{
    try {
        validate(table);
    } catch (const KeyProblem& error) {
        throw TableError(table.source + ": key " + error.key + ": " + error.message);
    }
}

}  // namespace aboc::model
