#include "verilog_writer.hpp"

#include "error.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <optional>
#include <set>
#include <sstream>
#include <system_error>
#include <utility>

namespace cellchar {

namespace {

using liberty::Attribute;
using liberty::Group;
namespace error_id = verilog_error_id;

std::string in_quotes(const std::string& text)
{
    return "'" + text + "'";
}

// every specify number is printed so, and compared after the table entry is rounded the same way
std::string format_ns(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.4f", value);
    return buffer;
}

double rounded(double value)
{
    return std::strtod(format_ns(value).c_str(), nullptr);
}

std::string format_index(double value)
{
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

bool is_identifier_char(char c)
{
    return std::isalnum(static_cast<unsigned char>(c)) != 0 || c == '_' || c == '$';
}

bool is_identifier(const std::string& text)
{
    if (text.empty() || std::isdigit(static_cast<unsigned char>(text[0])) || text[0] == '$')
        return false;
    for (const char c : text)
        if (!is_identifier_char(c))
            return false;
    return true;
}

std::string trim(const std::string& text)
{
    const std::size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos)
        return "";
    const std::size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

std::string squeeze(const std::string& text)
{
    std::string result;
    for (const char c : text)
        if (!std::isspace(static_cast<unsigned char>(c)))
            result += c;
    return result;
}

std::string collapse(const std::string& text)
{
    std::string result;
    bool space = false;
    for (const char c : trim(text)) {
        if (std::isspace(static_cast<unsigned char>(c))) {
            space = true;
            continue;
        }
        if (space)
            result += ' ';
        result += c;
        space = false;
    }
    return result;
}

std::vector<std::string> words(const std::string& text)
{
    std::istringstream stream(text);
    std::vector<std::string> found;
    std::string word;
    while (stream >> word)
        found.push_back(word);
    return found;
}

std::string join(const std::vector<std::string>& parts, const std::string& separator)
{
    std::string text;
    for (std::size_t i = 0; i < parts.size(); ++i)
        text += (i ? separator : "") + parts[i];
    return text;
}

// position of word at or after from, standing alone between non-identifier characters
std::size_t find_word(const std::string& text, const std::string& word, std::size_t from)
{
    for (std::size_t at = text.find(word, from); at != std::string::npos; at = text.find(word, at + 1)) {
        const bool alone_before = at == 0 || !is_identifier_char(text[at - 1]);
        const std::size_t after = at + word.size();
        const bool alone_after = after >= text.size() || !is_identifier_char(text[after]);
        if (alone_before && alone_after)
            return at;
    }
    return std::string::npos;
}

// a rise_constraint is checked against a rising edge of its own pin
const std::pair<const char*, const char*> constraint_edges[] = {
    {"rise_constraint", "posedge "},
    {"fall_constraint", "negedge "},
};

struct Units {
    double time_ns = 1.0;
    double load_pf = 1.0;
};

Units library_units(const Group& library)
{
    Units units;
    const std::string name = library.args.empty() ? library.type : library.args.front();

    if (const Attribute* time = library.attribute("time_unit"); time && !time->complex) {
        static const std::map<std::string, double> scales = {
            {"1ps", 1e-3}, {"10ps", 1e-2}, {"100ps", 0.1}, {"1ns", 1.0}, {"10ns", 10.0}, {"1us", 1e3},
        };
        const auto scale = scales.find(squeeze(time->values.front()));
        if (scale == scales.end())
            throw CharError(error_id::bad_unit, "library " + name + ": time_unit " + in_quotes(time->values.front()) +
                                                    " is not understood");
        units.time_ns = scale->second;
    }

    if (const Attribute* load = library.attribute("capacitive_load_unit"); load && load->complex) {
        std::string unit = load->values.size() == 2 ? squeeze(load->values[1]) : "";
        for (char& c : unit)
            c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
        double factor = 0.0;
        if (load->values.size() == 2)
            std::from_chars(load->values[0].data(), load->values[0].data() + load->values[0].size(), factor);
        double scale = 0.0;
        if (unit == "pf")
            scale = 1.0;
        else if (unit == "ff")
            scale = 1e-3;
        if (scale == 0.0 || factor <= 0.0)
            throw CharError(error_id::bad_unit, "library " + name + ": capacitive_load_unit(" +
                                                    join(load->values, ", ") + ") is not understood");
        units.load_pf = factor * scale;
    }
    return units;
}

struct Limit {
    double ns = 0.0;
    std::string source;  // which table entry, for messages
};

// one specify line: a path delay, or a timing check with its events
struct Entry {
    std::string form;                   // "(D => Q)" or "$setuphold"
    std::vector<std::string> events;    // timing checks only, in the order the task takes them
    std::vector<std::string> names;     // of the limits: rise, fall, setup, hold ...
    std::vector<Limit> limits;

    bool check() const { return !form.empty() && form[0] == '$'; }
    std::string label() const { return check() ? form + "(" + join(events, ", ") + ")" : form; }
    std::string key() const { return squeeze(label()); }

    std::string statement() const
    {
        std::vector<std::string> values;
        for (const Limit& limit : limits)
            values.push_back(format_ns(limit.ns));
        if (check())
            return form + "(" + join(events, ", ") + ", " + join(values, ", ") + ");";
        return form + " = (" + join(values, ", ") + ");";
    }
};

// a Liberty arc gathered from one or two timing groups, before its specify form is chosen
struct Draft {
    enum class Kind { path, setup_hold, recovery_removal, width };
    Kind kind = Kind::path;
    std::string form;                       // path text, or the check's name for a width
    std::string reference;                  // related pin event for setup and hold, control pin event for recovery
    std::string data;
    std::optional<Limit> first;             // rise, setup, recovery or width
    std::optional<Limit> second;            // fall, hold or removal
};

class Cell {
public:
    Cell(const Group& library, const Group& cell, const SpecifyPoint& point)
        : library_(library), cell_(cell), name_(cell.args.empty() ? "" : cell.args.front())
    {
        const Units units = library_units(library);
        time_ns_ = units.time_ns;
        load_pf_ = units.load_pf;
        transition_ = point.transition_ns / units.time_ns;
        load_ = point.load_pf / units.load_pf;
    }

    std::vector<Entry> entries();

private:
    enum class Table { delay, constraint, pulse };

    [[noreturn]] void fail(const char* id, const std::string& pin, const std::string& what) const
    {
        throw CharError(id, "cell " + name_ + " pin " + pin + ": " + what);
    }

    void timing(const std::string& pin, const Group& pin_group, const Group& timing);
    std::optional<Limit> lookup(const std::string& pin, const std::string& from, const Group& timing,
                                const char* type, Table kind) const;
    std::string data_source(const Group& pin_group, const std::string& related) const;
    void fill(const std::string& pin, Draft draft, const std::string& what);

    const Group& library_;
    const Group& cell_;
    std::string name_;
    double time_ns_ = 1.0;
    double load_pf_ = 1.0;
    double transition_ = 0.0;
    double load_ = 0.0;
    std::vector<Draft> drafts_;
};

std::optional<Limit> Cell::lookup(const std::string& pin, const std::string& from, const Group& timing,
                                  const char* type, Table kind) const
{
    const Group* table = timing.group(type);
    if (!table)
        return std::nullopt;

    try {
        const Group* pattern = table->args.empty() ? nullptr : library_.group("lu_table_template", table->args[0]);
        std::vector<double> index[2];
        std::string variable[2];
        for (int axis = 0; axis < 2; ++axis) {
            const std::string name = "index_" + std::to_string(axis + 1);
            const Attribute* values = table->attribute(name);
            if (!values && pattern)
                values = pattern->attribute(name);
            if (values) {
                if (values->values.size() != 1)
                    fail(error_id::bad_timing, pin, type + std::string(" at line ") + std::to_string(table->line) +
                                                       " has a garbled " + name);
                index[axis] = liberty::numbers(values->values.front());
            }
            if (pattern)
                if (const Attribute* named = pattern->attribute("variable_" + std::to_string(axis + 1)))
                    variable[axis] = named->values.front();
        }

        // an axis is a load only by its template, or by position in a delay table without one
        double target[2];
        double scale[2];
        std::string unit[2];
        for (int axis = 0; axis < 2; ++axis) {
            const bool load = variable[axis].empty() ? kind == Table::delay && axis == 1
                                                     : variable[axis].find("capacitance") != std::string::npos;
            target[axis] = load ? load_ : transition_;
            scale[axis] = load ? load_pf_ : time_ns_;
            unit[axis] = load ? " pF" : " ns";
        }
        const auto shown = [&](int axis, std::size_t i) {
            return format_index(index[axis][i] * scale[axis]) + unit[axis];
        };

        const std::vector<std::vector<double>> rows = liberty::table_values(*table);
        const std::size_t columns = rows.front().size();
        bool fits = false;
        if (!index[1].empty())
            fits = !index[0].empty() && rows.size() == index[0].size() && columns == index[1].size();
        else if (!index[0].empty())
            fits = rows.size() == 1 && columns == index[0].size();
        else
            fits = rows.size() == 1 && columns == 1;
        if (!fits)
            fail(error_id::bad_timing, pin, type + std::string(" at line ") + std::to_string(table->line) +
                                               " has values that do not fit its index");

        std::size_t nearest[2] = {0, 0};
        for (int axis = 0; axis < 2; ++axis)
            for (std::size_t i = 1; i < index[axis].size(); ++i)
                if (std::fabs(index[axis][i] - target[axis]) < std::fabs(index[axis][nearest[axis]] - target[axis]))
                    nearest[axis] = i;

        Limit limit;
        std::string at;
        if (!index[1].empty()) {
            limit.ns = rows[nearest[0]][nearest[1]] * time_ns_;
            at = " at " + shown(0, nearest[0]) + ", " + shown(1, nearest[1]);
        } else if (!index[0].empty()) {
            limit.ns = rows[0][nearest[0]] * time_ns_;
            at = " at " + shown(0, nearest[0]);
        } else {
            limit.ns = rows[0][0] * time_ns_;
        }
        limit.source = std::string(type) + " of pin " + pin + (from.empty() ? "" : " from " + from) + " (line " +
                       std::to_string(table->line) + ")" + at;
        return limit;
    } catch (const CharError& error) {
        if (error.id().compare(0, 4, "LIB-") != 0)
            throw;
        fail(error_id::bad_timing, pin, std::string(type) + " at line " + std::to_string(table->line) + ": " +
                                            error.what());
    }
}

// the latch or flip-flop input for an edge arc, as the field writes it: (posedge GATE => (Q +: D))
std::string Cell::data_source(const Group& pin_group, const std::string& related) const
{
    const char* input = "data_in";
    const Group* storage = cell_.group("latch");
    if (!storage) {
        storage = cell_.group("ff");
        input = "next_state";
    }
    if (!storage)
        return ": " + related;

    const Attribute* data = storage->attribute(input);
    const std::string source = data && !data->complex ? trim(data->values.front()) : "";
    if (!is_identifier(source) || !cell_.group("pin", source))
        return ": " + related;

    const Attribute* function = pin_group.attribute("function");
    const std::string output = function && !function->complex ? squeeze(function->values.front()) : "";
    const std::vector<std::string>& states = storage->args;
    if (!states.empty() && output == states[0])
        return "+: " + source;
    if ((states.size() > 1 && output == states[1]) || (!states.empty() && (output == "!" + states[0] ||
                                                                            output == states[0] + "'")))
        return "-: " + source;
    return ": " + source;
}

// two timing groups may share one specify entry, e.g. setup and hold, but never one limit
void Cell::fill(const std::string& pin, Draft draft, const std::string& what)
{
    for (Draft& existing : drafts_) {
        if (existing.kind != draft.kind || existing.form != draft.form || existing.reference != draft.reference ||
            existing.data != draft.data)
            continue;
        if ((draft.first && existing.first) || (draft.second && existing.second))
            fail(error_id::duplicate_arc, pin, "two timing groups give " + what);
        if (draft.first)
            existing.first = draft.first;
        if (draft.second)
            existing.second = draft.second;
        return;
    }
    drafts_.push_back(std::move(draft));
}

void Cell::timing(const std::string& pin, const Group& pin_group, const Group& timing)
{
    const Attribute* type_attribute = timing.attribute("timing_type");
    const std::string type = type_attribute ? type_attribute->values.front() : "combinational";

    if (type == "min_pulse_width") {
        for (const auto& [table, edge] : constraint_edges) {
            std::optional<Limit> width = lookup(pin, "", timing, table, Table::pulse);
            if (!width)
                continue;
            Draft draft;
            draft.kind = Draft::Kind::width;
            draft.form = "$width";
            draft.reference = edge + pin;
            draft.first = width;
            fill(pin, std::move(draft), "$width(" + std::string(edge) + pin + ")");
        }
        return;
    }

    const Attribute* related_attribute = timing.attribute("related_pin");
    const std::vector<std::string> related =
        related_attribute ? words(related_attribute->values.front()) : std::vector<std::string>{};
    if (related.empty())
        fail(error_id::bad_timing, pin, "timing at line " + std::to_string(timing.line) + " has no related_pin");

    const auto ends_with = [&type](const std::string& suffix) {
        return type.size() > suffix.size() && type.compare(type.size() - suffix.size(), suffix.size(), suffix) == 0;
    };
    const bool rising = ends_with("_rising");
    const bool falling = ends_with("_falling");
    const std::string stem = rising ? type.substr(0, type.size() - 7) : falling ? type.substr(0, type.size() - 8) : "";

    for (const std::string& from : related) {
        if (type == "combinational" || type == "combinational_rise" || type == "combinational_fall" ||
            type == "clear" || type == "preset" || type == "rising_edge" || type == "falling_edge") {
            Draft draft;
            if (type == "rising_edge" || type == "falling_edge")
                draft.form = "(" + std::string(type == "rising_edge" ? "posedge " : "negedge ") + from + " => (" +
                             pin + " " + data_source(pin_group, from) + "))";
            else
                draft.form = "(" + from + " => " + pin + ")";
            draft.first = lookup(pin, from, timing, "cell_rise", Table::delay);
            draft.second = lookup(pin, from, timing, "cell_fall", Table::delay);
            if (draft.first || draft.second)
                fill(pin, draft, draft.form);
            continue;
        }

        if (stem == "setup" || stem == "hold" || stem == "recovery" || stem == "removal") {
            const std::string clock = (rising ? "posedge " : "negedge ") + from;
            for (const auto& [table, edge] : constraint_edges) {
                std::optional<Limit> limit = lookup(pin, from, timing, table, Table::constraint);
                if (!limit)
                    continue;
                Draft draft;
                const bool first = stem == "setup" || stem == "recovery";
                if (stem == "setup" || stem == "hold") {
                    draft.kind = Draft::Kind::setup_hold;
                    draft.reference = clock;
                    draft.data = edge + pin;
                } else {
                    draft.kind = Draft::Kind::recovery_removal;
                    draft.reference = edge + pin;
                    draft.data = clock;
                }
                (first ? draft.first : draft.second) = limit;
                fill(pin, std::move(draft), type + " " + table + " from " + clock);
            }
            continue;
        }

        fail(error_id::unknown_timing_type, pin, "timing_type " + in_quotes(type) + " at line " +
                                                     std::to_string(timing.line) + " has no specify form here");
    }
}

std::vector<Entry> Cell::entries()
{
    for (const Group* pin : cell_.groups_of("pin"))
        for (const std::string& name : pin->args)
            for (const Group* group : pin->groups_of("timing"))
                timing(name, *pin, *group);

    // path delays first, then the checks by kind, each in Liberty order
    std::stable_sort(drafts_.begin(), drafts_.end(),
                     [](const Draft& left, const Draft& right) { return left.kind < right.kind; });
    std::vector<Entry> paths;
    std::vector<Entry> checks;
    for (const Draft& draft : drafts_) {
        Entry entry;
        const auto add = [&entry](const char* name, const std::optional<Limit>& limit) {
            entry.names.emplace_back(name);
            entry.limits.push_back(*limit);
        };

        switch (draft.kind) {
        case Draft::Kind::path:
            entry.form = draft.form;
            if (draft.first)
                add("rise", draft.first);
            if (draft.second)
                add("fall", draft.second);
            paths.push_back(std::move(entry));
            continue;

        case Draft::Kind::width:
            entry.form = draft.form;
            entry.events = {draft.reference};
            add("width", draft.first);
            break;

        // $setup takes the data event first, $hold and $setuphold the reference event
        case Draft::Kind::setup_hold:
            if (draft.first && draft.second) {
                entry.form = "$setuphold";
                entry.events = {draft.reference, draft.data};
                add("setup", draft.first);
                add("hold", draft.second);
            } else if (draft.first) {
                entry.form = "$setup";
                entry.events = {draft.data, draft.reference};
                add("setup", draft.first);
            } else {
                entry.form = "$hold";
                entry.events = {draft.reference, draft.data};
                add("hold", draft.second);
            }
            break;

        case Draft::Kind::recovery_removal:
            entry.events = {draft.reference, draft.data};
            if (draft.first && draft.second) {
                entry.form = "$recrem";
                add("recovery", draft.first);
                add("removal", draft.second);
            } else if (draft.first) {
                entry.form = "$recovery";
                add("recovery", draft.first);
            } else {
                entry.form = "$removal";
                add("removal", draft.second);
            }
            break;
        }
        checks.push_back(std::move(entry));
    }

    paths.insert(paths.end(), checks.begin(), checks.end());
    return paths;
}

std::string specify_block(const std::vector<Entry>& entries)
{
    if (entries.empty())
        return "";
    std::string block = "    specify\n";
    for (const Entry& entry : entries)
        block += "        " + entry.statement() + "\n";
    return block + "    endspecify\n\n";
}

// comments become blanks, so positions and line breaks stay where they were
std::string without_comments(const std::string& text)
{
    std::string result = text;
    for (std::size_t i = 0; i + 1 < result.size(); ++i) {
        if (result[i] == '"') {
            for (++i; i < result.size() && result[i] != '"' && result[i] != '\n'; ++i)
                if (result[i] == '\\')
                    ++i;
        } else if (result[i] == '/' && result[i + 1] == '/') {
            for (; i < result.size() && result[i] != '\n'; ++i)
                result[i] = ' ';
        } else if (result[i] == '/' && result[i + 1] == '*') {
            const std::size_t end = result.find("*/", i + 2);
            const std::size_t last = end == std::string::npos ? result.size() : end + 2;
            for (; i < last; ++i)
                if (result[i] != '\n')
                    result[i] = ' ';
            --i;
        }
    }
    return result;
}

std::vector<std::string> split_top(const std::string& text, char separator)
{
    std::vector<std::string> parts;
    std::string current;
    int depth = 0;
    for (const char c : text) {
        if (c == '(')
            ++depth;
        else if (c == ')')
            --depth;
        if (c == separator && depth == 0) {
            parts.push_back(trim(current));
            current.clear();
            continue;
        }
        current += c;
    }
    parts.push_back(trim(current));
    return parts;
}

// one specify statement of the Verilog, read back
struct Written {
    std::string label;
    std::string key;
    std::vector<std::string> values;
    bool readable = true;
};

Written read_statement(const std::string& text)
{
    Written written;
    written.label = collapse(text);

    if (text[0] == '$') {
        static const std::map<std::string, std::pair<std::size_t, std::size_t>> shapes = {
            {"$setuphold", {2, 2}}, {"$recrem", {2, 2}},   {"$setup", {2, 1}},  {"$hold", {2, 1}},
            {"$recovery", {2, 1}},  {"$removal", {2, 1}},  {"$width", {1, 1}},  {"$period", {1, 1}},
            {"$skew", {2, 1}},      {"$nochange", {2, 2}}, {"$timeskew", {2, 1}}, {"$fullskew", {2, 2}},
        };
        const std::size_t open = text.find('(');
        const std::size_t close = text.rfind(')');
        const std::string name = trim(text.substr(0, open));
        const auto shape = shapes.find(name);
        if (open == std::string::npos || close == std::string::npos || close < open || shape == shapes.end()) {
            written.readable = false;
            return written;
        }
        const std::vector<std::string> args = split_top(text.substr(open + 1, close - open - 1), ',');
        const auto [events, limits] = shape->second;
        if (args.size() < events + limits) {
            written.readable = false;
            return written;
        }
        std::vector<std::string> shown;
        for (std::size_t i = 0; i < events; ++i)
            shown.push_back(collapse(args[i]));
        written.label = name + "(" + join(shown, ", ") + ")";
        written.values.assign(args.begin() + static_cast<std::ptrdiff_t>(events),
                              args.begin() + static_cast<std::ptrdiff_t>(events + limits));
    } else {
        int depth = 0;
        std::size_t equals = std::string::npos;
        for (std::size_t i = 0; i < text.size() && equals == std::string::npos; ++i) {
            if (text[i] == '(')
                ++depth;
            else if (text[i] == ')')
                --depth;
            else if (text[i] == '=' && depth == 0)
                equals = i;
        }
        if (equals == std::string::npos) {
            written.readable = false;
            return written;
        }
        written.label = collapse(text.substr(0, equals));
        std::string values = trim(text.substr(equals + 1));
        if (values.size() >= 2 && values.front() == '(' && values.back() == ')')
            values = values.substr(1, values.size() - 2);
        written.values = split_top(values, ',');
    }
    written.key = squeeze(written.label);
    return written;
}

bool parse_number(const std::string& text, double& value)
{
    const char* begin = text.data();
    const char* end = text.data() + text.size();
    if (begin != end && *begin == '+')
        ++begin;
    const auto [stop, status] = std::from_chars(begin, end, value);
    return status == std::errc() && stop == end && begin != end;
}

void compare_module(const Group& library, const std::string& module, const std::string& specify,
                    const SpecifyPoint& point, std::vector<std::string>& mismatches)
{
    std::vector<Written> written;
    for (const std::string& statement : split_top(specify, ';'))
        if (!statement.empty() && find_word(statement, "specparam", 0) != 0)
            written.push_back(read_statement(statement));

    const Group* cell = library.group("cell", module);
    if (!cell) {
        if (!written.empty())
            mismatches.push_back(module + ": " + std::to_string(written.size()) +
                                 " specify entries, but the Liberty has no cell " + module);
        return;
    }

    const std::vector<Entry> expected = Cell(library, *cell, point).entries();
    std::map<std::string, const Entry*> by_key;
    for (const Entry& entry : expected)
        by_key.emplace(entry.key(), &entry);

    std::set<std::string> seen;
    for (const Written& entry : written) {
        const std::string prefix = module + ": " + entry.label;
        if (!entry.readable) {
            mismatches.push_back(module + ": cannot read specify entry " + in_quotes(entry.label));
            continue;
        }
        const auto found = by_key.find(entry.key);
        if (found == by_key.end()) {
            mismatches.push_back(prefix + " has no Liberty arc");
            continue;
        }
        if (!seen.insert(entry.key).second) {
            mismatches.push_back(prefix + " appears twice");
            continue;
        }

        const Entry& arc = *found->second;
        if (entry.values.size() != arc.limits.size()) {
            mismatches.push_back(prefix + " has " + std::to_string(entry.values.size()) + " values, Liberty gives " +
                                 std::to_string(arc.limits.size()) + " (" + join(arc.names, ", ") + ")");
            continue;
        }
        for (std::size_t i = 0; i < arc.limits.size(); ++i) {
            const Limit& limit = arc.limits[i];
            double value = 0.0;
            if (!parse_number(entry.values[i], value) || value != rounded(limit.ns))
                mismatches.push_back(prefix + " " + arc.names[i] + " is " + entry.values[i] + ", but " +
                                     limit.source + " is " + format_ns(limit.ns));
        }
    }

    for (const Entry& arc : expected)
        if (seen.count(arc.key()) == 0)
            mismatches.push_back(module + ": Liberty arc " + arc.label() + " has no specify entry");
}

std::string read_text(const std::filesystem::path& path)
{
    std::ifstream stream(path, std::ios::binary);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

}  // namespace

std::string verilog_library(const liberty::Group& library, const std::string& liberty_path,
                            const std::vector<std::string>& cells, const std::string& cells_dir,
                            const SpecifyPoint& point)
{
    std::string output = "// written by cellchar from " + liberty_path + "\n`timescale 1ns/1ps\n";

    for (const std::string& name : cells) {
        const Group* cell = library.group("cell", name);
        if (!cell)
            throw CharError(error_id::missing_cell, "cell " + name + ": not in " + liberty_path);

        const std::filesystem::path path = std::filesystem::path(cells_dir) / name / (name + ".v");
        std::error_code error;
        if (!std::filesystem::is_regular_file(path, error))
            throw CharError(error_id::missing_cell_file, "cell " + name + ": cannot open " + path.string());
        const std::string text = read_text(path);

        const std::string plain = without_comments(text);
        std::size_t start = std::string::npos;
        for (std::size_t at = find_word(plain, "module", 0); at != std::string::npos;
             at = find_word(plain, "module", at + 1)) {
            std::size_t cursor = at + 6;
            while (cursor < plain.size() && std::isspace(static_cast<unsigned char>(plain[cursor])))
                ++cursor;
            if (plain.compare(cursor, name.size(), name) == 0 &&
                (cursor + name.size() >= plain.size() || !is_identifier_char(plain[cursor + name.size()]))) {
                start = at;
                break;
            }
        }
        const std::size_t end = start == std::string::npos ? start : find_word(plain, "endmodule", start);
        if (end == std::string::npos)
            throw CharError(error_id::missing_module, "cell " + name + ": " + path.string() + " has no module " +
                                                          name + " with an endmodule");

        const std::size_t specify = find_word(plain, "specify", start);
        if (specify != std::string::npos && specify < end)
            throw CharError(error_id::has_specify, "cell " + name + ": " + path.string() +
                                                       " already has a specify block");

        // the block goes on its own lines just above endmodule
        std::size_t line_start = end;
        while (line_start > 0 && (text[line_start - 1] == ' ' || text[line_start - 1] == '\t'))
            --line_start;
        std::string block = specify_block(Cell(library, *cell, point).entries());
        if (line_start > 0 && text[line_start - 1] != '\n' && !block.empty())
            block = "\n" + block;

        output += "\n" + text.substr(0, line_start) + block + text.substr(line_start);
        if (output.back() != '\n')
            output += '\n';
    }
    return output;
}

std::vector<std::string> specify_mismatches(const liberty::Group& library, const std::string& verilog_text,
                                            const SpecifyPoint& point)
{
    std::vector<std::string> mismatches;
    const std::string plain = without_comments(verilog_text);

    for (std::size_t at = find_word(plain, "module", 0); at != std::string::npos;
         at = find_word(plain, "module", at + 1)) {
        std::size_t cursor = at + 6;
        while (cursor < plain.size() && std::isspace(static_cast<unsigned char>(plain[cursor])))
            ++cursor;
        std::size_t stop = cursor;
        while (stop < plain.size() && is_identifier_char(plain[stop]))
            ++stop;
        const std::string module = plain.substr(cursor, stop - cursor);
        std::size_t end = find_word(plain, "endmodule", stop);
        if (end == std::string::npos)
            end = plain.size();

        std::string specify;
        for (std::size_t open = find_word(plain, "specify", stop); open != std::string::npos && open < end;
             open = find_word(plain, "specify", open + 1)) {
            std::size_t close = find_word(plain, "endspecify", open);
            if (close == std::string::npos || close > end)
                close = end;
            specify += plain.substr(open + 7, close - open - 7) + ";";
            open = close;
        }
        compare_module(library, module, specify, point, mismatches);
        at = end;
    }
    return mismatches;
}

}  // namespace cellchar
