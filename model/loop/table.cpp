#include "table.hpp"

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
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
    bool step = false;  // needed by the phase step as well
    bool optional = false;  // may be left out of any table
};

std::vector<KeySpec> key_specs()
{
    std::vector<KeySpec> specs = {
        {"corner", Kind::word, 1, false, true},
        {"vdd", Kind::number, 1, false, true},
        {"temp_c", Kind::number, 1, false, true},
        {"ref_hz", Kind::number, 1, false, true},
        {"ratio", Kind::number, 1, false, true},
        {"step_s", Kind::number, 1, false, true},
        {"amp_trip_v", Kind::number, 1},
        {"icp_up_a", Kind::number, 4, false, true},
        {"icp_dn_a", Kind::number, 4, false, true},
        {"pump_vmin_v", Kind::number, 1, false, true},
        {"pump_vmax_v", Kind::number, 1, false, true},
        {"pfd_reset_s", Kind::number, 1, false, true},
        {"pump_q_zero_c", Kind::number, 1, false, false, true},
        {"late_s", Kind::number, 1, false, true},
        {"filter_r_ohm", Kind::number, 1, false, true},
        {"filter_c1_f", Kind::number, 1, false, true},
        {"filter_c2_f", Kind::number, 1, false, true},
        {"cvctrl_f", Kind::number, 1, false, true},
        {"park_v", Kind::number, 1, false, true},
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
        const bool step = mode == "dual";
        specs.push_back({mode + "_ref_code", Kind::number, 1, false, step});
        specs.push_back({mode + "_vctrl_v", Kind::number, 3, true, step});
        specs.push_back({mode + "_freq_hz", Kind::number, 1, true, step});
        specs.push_back({mode + "_bit_inv2", Kind::number, 6});
        specs.push_back({mode + "_trim", Kind::number, 2, true});
        specs.push_back({mode + "_amp_v", Kind::number, 1, true});
        specs.push_back({mode + "_amp_exponent", Kind::number, 1, false, false, true});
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

    bool has(const std::string& key) const { return entries_.count(key) != 0; }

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
    if (!reader.has(mode + "_ref_code"))
        return table;
    table.ref_code = reader.integer(mode + "_ref_code");
    table.vctrl_v = reader.numbers(mode + "_vctrl_v");
    table.freq_hz = reader.numbers(mode + "_freq_hz");
    if (reader.has(mode + "_bit_inv2"))
        table.bit_inv2 = reader.fixed<6>(mode + "_bit_inv2");
    if (reader.has(mode + "_trim"))
        table.trim = reader.numbers(mode + "_trim");
    if (reader.has(mode + "_amp_v"))
        table.amp_v = reader.numbers(mode + "_amp_v");
    if (reader.has(mode + "_amp_exponent"))
        table.amp_exponent = reader.numbers(mode + "_amp_exponent")[0];
    if (reader.has(mode + "_push_hz_v"))
        table.push_hz_v = reader.numbers(mode + "_push_hz_v");
    return table;
}

Table fill(const Entries& entries, const std::string& source, bool step_only)
{
    const Reader reader(entries);
    const auto number = [&](const std::string& key, double& value) {
        if (reader.has(key))
            value = reader.number(key);
    };
    const auto numbers = [&](const std::string& key, std::vector<double>& values) {
        if (reader.has(key))
            values = reader.numbers(key);
    };

    Table table;
    table.source = source;
    table.step_only = step_only;
    table.corner = reader.word("corner");
    table.vdd = reader.number("vdd");
    table.temp_c = reader.number("temp_c");
    table.ref_hz = reader.number("ref_hz");
    table.ratio = reader.integer("ratio");
    table.step_s = reader.number("step_s");
    table.dual = read_mode(reader, "dual");
    table.single = read_mode(reader, "single");
    number("amp_trip_v", table.amp_trip_v);
    table.icp_up_a = reader.fixed<4>("icp_up_a");
    table.icp_dn_a = reader.fixed<4>("icp_dn_a");
    table.pump_vmin_v = reader.number("pump_vmin_v");
    table.pump_vmax_v = reader.number("pump_vmax_v");
    table.pfd_reset_s = reader.number("pfd_reset_s");
    number("pump_q_zero_c", table.pump_q_zero_c);
    table.late_s = reader.number("late_s");
    table.filter_r_ohm = reader.number("filter_r_ohm");
    table.filter_c1_f = reader.number("filter_c1_f");
    table.filter_c2_f = reader.number("filter_c2_f");
    table.cvctrl_f = reader.number("cvctrl_f");
    table.park_v = reader.number("park_v");
    number("park_r_ohm", table.park_r_ohm);
    // a step table without the divider's limit leaves the divider unlimited
    table.div_max_hz = std::numeric_limits<double>::infinity();
    number("div_max_hz", table.div_max_hz);
    number("rail_settle_s", table.rail_settle_s);
    number("rail_slow_settle_s", table.rail_slow_settle_s);
    numbers("tone_hz", table.tone_hz);
    numbers("rail_gain", table.rail_gain);
    number("out_delay_vddclk_s_v", table.out_delay_vddclk_s_v);
    number("out_delay_vdd_s_v", table.out_delay_vdd_s_v);
    number("fb_delay_vddclk_s_v", table.fb_delay_vddclk_s_v);
    number("fb_delay_vdd_s_v", table.fb_delay_vdd_s_v);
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

// Keys that a table for the phase step alone left out are not checked
using Given = std::set<std::string>;

bool checked_key(const Table& table, const Given& given, const std::string& key)
{
    return !table.step_only || given.count(key) != 0;
}

void validate_mode(const ModeTable& mode, const std::string& name, const Table& table,
                   const Given& given)
{
    if (!checked_key(table, given, name + "_ref_code"))
        return;
    require(mode.ref_code >= 0 && mode.ref_code <= 63, name + "_ref_code", "must be 0 to 63");
    require(mode.vctrl_v.size() >= 3, name + "_vctrl_v", "needs at least 3 values");
    ascending(mode.vctrl_v, name + "_vctrl_v");
    same_count(mode.freq_hz.size(), mode.vctrl_v.size(), name + "_freq_hz", name + "_vctrl_v");
    for (double f : mode.freq_hz)
        positive(f, name + "_freq_hz");
    if (checked_key(table, given, name + "_bit_inv2"))
        for (double step : mode.bit_inv2)
            positive(step, name + "_bit_inv2");
    if (checked_key(table, given, name + "_trim") || checked_key(table, given, name + "_amp_v")) {
        require(mode.trim.size() >= 2, name + "_trim", "needs at least 2 values");
        ascending(mode.trim, name + "_trim");
        for (double code : mode.trim)
            require(code == std::floor(code) && code >= 0 && code <= 31, name + "_trim",
                    "codes must be integers 0 to 31");
        same_count(mode.amp_v.size(), mode.trim.size(), name + "_amp_v", name + "_trim");
        for (double amplitude : mode.amp_v)
            non_negative(amplitude, name + "_amp_v");
    }
    require(mode.amp_exponent >= 0 && mode.amp_exponent <= 4, name + "_amp_exponent",
            "must be 0 to 4");
    if (checked_key(table, given, name + "_push_hz_v"))
        same_count(mode.push_hz_v.size(), table.tone_hz.size(), name + "_push_hz_v", "tone_hz");
}

void validate(const Table& table, const Given& given)
{
    const auto wanted = [&](const std::string& key) { return checked_key(table, given, key); };
    require(!table.corner.empty(), "corner", "must not be empty");
    positive(table.vdd, "vdd");
    positive(table.ref_hz, "ref_hz");
    require(table.ratio >= 4 && table.ratio % 4 == 0, "ratio",
            "must be a positive multiple of 4 (the output is the oscillator / 4)");
    positive(table.step_s, "step_s");
    if (wanted("tone_hz") || wanted("rail_gain")) {
        require(table.tone_hz.size() >= 10, "tone_hz", "needs at least 10 values");
        ascending(table.tone_hz, "tone_hz");
        for (double f : table.tone_hz)
            positive(f, "tone_hz");
        same_count(table.rail_gain.size(), table.tone_hz.size(), "rail_gain", "tone_hz");
        for (double gain : table.rail_gain)
            non_negative(gain, "rail_gain");
    }
    validate_mode(table.dual, "dual", table, given);
    validate_mode(table.single, "single", table, given);
    if (wanted("amp_trip_v"))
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
    if (wanted("park_r_ohm"))
        positive(table.park_r_ohm, "park_r_ohm");
    if (wanted("div_max_hz"))
        positive(table.div_max_hz, "div_max_hz");
    if (wanted("rail_settle_s"))
        non_negative(table.rail_settle_s, "rail_settle_s");
    if (wanted("rail_slow_settle_s"))
        non_negative(table.rail_slow_settle_s, "rail_slow_settle_s");
}

// Keys of a table read from memory: every key of a whole table, and those a step table holds
Given given_keys(const Table& table)
{
    Given given;
    for (const KeySpec& spec : key_specs())
        given.insert(spec.key);
    if (!table.step_only)
        return given;
    Given held;
    for (const KeySpec& spec : key_specs())
        if (spec.step)
            held.insert(spec.key);
    return held;
}

}  // namespace

// READER
namespace {

Table parse(const std::string& text, const std::string& source, const Overrides& overrides,
            bool step_only)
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

    Given given;
    for (const KeySpec& spec : key_specs()) {
        const auto found = entries.find(spec.key);
        if (found == entries.end()) {
            if (spec.optional || (step_only && !spec.step))
                continue;
            throw error(0, spec.key, "missing");
        }
        given.insert(spec.key);
        const std::size_t count = found->second.values.size();
        const bool right = spec.at_least ? count >= spec.count : count == spec.count;
        if (!right)
            throw error(found->second.line, spec.key,
                        "has " + std::to_string(count) + " values, needs " +
                            (spec.at_least ? "at least " : "") + std::to_string(spec.count));
    }

    try {
        Table table = fill(entries, source, step_only);
        validate(table, given);
        return table;
    } catch (const KeyProblem& found) {
        throw error(entries[found.key].line, found.key, found.message);
    }
}

std::string read_text(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw TableError(path + ": cannot read the table");
    std::ostringstream text;
    text << file.rdbuf();
    if (file.bad())
        throw TableError(path + ": read error");
    return text.str();
}

}  // namespace

Table parse_table(const std::string& text, const std::string& source, const Overrides& overrides)
{
    return parse(text, source, overrides, false);
}

Table read_table(const std::string& path, const Overrides& overrides)
{
    return parse_table(read_text(path), path, overrides);
}

Table parse_step_table(const std::string& text, const std::string& source)
{
    return parse(text, source, {}, true);
}

Table read_step_table(const std::string& path)
{
    return parse_step_table(read_text(path), path);
}

void check_table(const Table& table)
{
    try {
        validate(table, given_keys(table));
    } catch (const KeyProblem& error) {
        throw TableError(table.source + ": key " + error.key + ": " + error.message);
    }
}

}  // namespace aboc::model
