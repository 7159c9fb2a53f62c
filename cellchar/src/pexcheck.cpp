#include "pexcheck.hpp"

#include <algorithm>
#include <cctype>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>
#include <system_error>

#include "log_text.hpp"

namespace cellchar {

namespace fs = std::filesystem;

namespace {

const std::vector<std::string> kJunctionKeys = {"ad", "pd", "as", "ps"};
const std::vector<std::string> kSizeKeys = {"ad", "pd", "as", "ps", "w", "l"};
const char* const kTerminals[] = {"drain", "gate", "source", "body"};

bool is_digit(char c)
{
    return c >= '0' && c <= '9';
}

bool is_junction_key(const std::string& key)
{
    return std::find(kJunctionKeys.begin(), kJunctionKeys.end(), key) != kJunctionKeys.end();
}

std::string in_quotes(const std::string& text)
{
    return "'" + text + "'";
}

std::string upper(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::toupper(static_cast<unsigned char>(c)));
    return text;
}

std::string number_text(double value)
{
    char buffer[32];
    std::snprintf(buffer, sizeof buffer, "%.6g", value);
    return buffer;
}

std::string place(const std::string& file, int line)
{
    return line > 0 ? file + ":" + std::to_string(line) : file;
}

// digits with an optional point and exponent, and no scale or unit letters
bool is_plain_number(const std::string& text)
{
    std::size_t pos = 0;
    if (pos < text.size() && (text[pos] == '+' || text[pos] == '-'))
        ++pos;
    std::size_t digits = 0;
    while (pos < text.size() && is_digit(text[pos])) {
        ++pos;
        ++digits;
    }
    if (pos < text.size() && text[pos] == '.') {
        ++pos;
        while (pos < text.size() && is_digit(text[pos])) {
            ++pos;
            ++digits;
        }
    }
    if (digits == 0)
        return false;

    if (pos < text.size() && (text[pos] == 'e' || text[pos] == 'E')) {
        ++pos;
        if (pos < text.size() && (text[pos] == '+' || text[pos] == '-'))
            ++pos;
        if (pos >= text.size() || !is_digit(text[pos]))
            return false;
        while (pos < text.size() && is_digit(text[pos]))
            ++pos;
    }
    return pos == text.size();
}

std::vector<std::string> physical_lines(const std::string& text)
{
    std::vector<std::string> lines;
    std::istringstream stream(text);
    for (std::string line; std::getline(stream, line);) {
        if (!line.empty() && line.back() == '\r')
            line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

std::string joined(const std::vector<std::string>& lines)
{
    std::string text;
    for (const std::string& line : lines)
        text += line + "\n";
    return text;
}

char first_char(const std::string& line)
{
    for (const char c : line)
        if (c != ' ' && c != '\t')
            return c;
    return 0;
}

// blank lines and comments, which the reader skips between a line and its continuations
bool is_skipped(const std::string& line)
{
    const char c = first_char(line);
    return c == 0 || c == '*' || c == '$' || c == ';';
}

// Turns the statement that holds the line into comments, continuations included, so the reader can go on
// to the next fault. False when there was nothing left to blank.
bool blank_statement(std::vector<std::string>& lines, std::size_t index)
{
    std::size_t first = index;
    while (first > 0 && first_char(lines[first]) == '+') {
        --first;
        while (first > 0 && is_skipped(lines[first]))
            --first;
    }
    if (is_skipped(lines[first]))
        return false;

    lines[first] = "*";
    for (std::size_t next = first + 1; next < lines.size(); ++next) {
        if (is_skipped(lines[next]))
            continue;
        if (first_char(lines[next]) != '+')
            break;
        lines[next] = "*";
    }
    return true;
}

// errors after which the rest of the file cannot be read as the extraction meant it
bool is_structural(const std::string& id)
{
    namespace net = netlist::error_id;
    for (const char* structural : {net::nested_subckt, net::stray_ends, net::unclosed_subckt, net::ends_mismatch,
                                   net::duplicate_subckt, net::missing_name})
        if (id == structural)
            return true;
    return false;
}

std::string reader_message(const netlist::ParseError& error)
{
    const std::string full = error.what();
    const std::string mark = error.id() + ": ";
    const std::size_t at = full.find(mark);
    return at == std::string::npos ? full : full.substr(at + mark.size());
}

struct NaturalLess {
    bool operator()(const std::string& one, const std::string& other) const { return natural_less(one, other); }
};

bool is_device(const netlist::Element& element)
{
    return (element.kind == 'X' || element.kind == 'M') && is_mos_model(element.model);
}

class Checker {
public:
    explicit Checker(const std::string& file) { report_.file = file; }

    PexReport run(const std::string& text)
    {
        const std::vector<std::string> lines = physical_lines(text);
        read(lines);
        scan_floating(lines);
        sum_junctions();
        std::stable_sort(report_.faults.begin(), report_.faults.end(),
                         [](const PexFault& one, const PexFault& other) { return one.line < other.line; });
        return std::move(report_);
    }

private:
    void fault(const char* id, int line, const std::string& what, bool junction = false)
    {
        report_.faults.push_back({id, report_.file, line, what, junction});
    }

    void read(std::vector<std::string> lines)
    {
        for (std::size_t attempt = 0; attempt <= lines.size(); ++attempt) {
            try {
                check(netlist::read_string(joined(lines), report_.file));
                return;
            } catch (const netlist::ParseError& error) {
                if (error.id() == netlist::error_id::empty_netlist) {
                    fault(pex_id::no_subckt, 0, "no subcircuit");
                    return;
                }
                fault(pex_id::garbled_line, error.line(),
                      "line refused by the netlist reader, " + error.id() + ": " + reader_message(error));
                const int line = error.line();
                if (is_structural(error.id()) || line <= 0 || line > static_cast<int>(lines.size()))
                    return;
                if (!blank_statement(lines, static_cast<std::size_t>(line - 1)))
                    return;
            }
        }
    }

    // the reader drops comments, so the mark is looked for in the text as written
    void scan_floating(const std::vector<std::string>& lines)
    {
        for (std::size_t index = 0; index < lines.size(); ++index) {
            const std::string& line = lines[index];
            if (is_skipped(line))
                continue;
            std::size_t comment = std::string::npos;
            for (std::size_t i = 1; i < line.size(); ++i)
                if ((line[i] == '$' || line[i] == ';') && (line[i - 1] == ' ' || line[i - 1] == '\t')) {
                    comment = i;
                    break;
                }
            if (comment == std::string::npos || lower(line.substr(comment)).find("floating") == std::string::npos)
                continue;

            std::istringstream words(line);
            std::string name;
            words >> name;
            fault(pex_id::floating_cap, static_cast<int>(index + 1), "capacitor " + name + " is marked FLOATING");
        }
    }

    void check(const netlist::Netlist& netlist)
    {
        for (const netlist::Element& element : netlist.top)
            fault(pex_id::outside, element.line, "element " + element.name + " lies outside any subcircuit");
        if (netlist.subckts.empty()) {
            fault(pex_id::no_subckt, 0, "no subcircuit");
            return;
        }
        for (std::size_t i = 1; i < netlist.subckts.size(); ++i)
            fault(pex_id::extra_subckt, netlist.subckts[i].line,
                  "second subcircuit " + netlist.subckts[i].name + ", where an extracted netlist holds one cell");

        report_.parsed = true;
        report_.subckt = netlist.subckts.front();
        for (const netlist::Element& element : report_.subckt.elements) {
            if (is_device(element))
                check_device(element);
            else if (element.kind == 'R')
                ++report_.resistors;
            else if (element.kind != 'C')
                fault(pex_id::stray_element, element.line,
                      "element " + element.name + (element.model.empty() ? "" : " (" + element.model + ")") +
                          " is no sky130_fd_pr MOS device, resistor or capacitor");
        }
        if (report_.devices == 0)
            fault(pex_id::no_device, report_.subckt.line,
                  "subcircuit " + report_.subckt.name + " holds no sky130_fd_pr MOS device");
    }

    void check_device(const netlist::Element& element)
    {
        ++report_.devices;
        if (element.nodes.size() != 4)
            fault(pex_id::terminal_count, element.line,
                  "device " + element.name + " has " + std::to_string(element.nodes.size()) +
                      " terminals where a MOS device has 4 (drain, gate, source, body)");

        std::map<std::string, double> sizes;
        for (const std::string& key : kSizeKeys) {
            double value = 0.0;
            if (read_size(element, key, value))
                sizes[key] = value;
        }

        const bool complete = std::all_of(kJunctionKeys.begin(), kJunctionKeys.end(),
                                          [&](const std::string& key) { return sizes.count(key) > 0; });
        if (complete)
            junctions_.emplace_back(element.name, std::make_pair(sizes["ad"] + sizes["as"], sizes["pd"] + sizes["ps"]));
    }

    bool read_size(const netlist::Element& element, const std::string& key, double& value)
    {
        const bool junction = is_junction_key(key);
        const std::string device = "device " + element.name + ": ";
        const auto found = element.params.find(key);
        if (found == element.params.end()) {
            fault(pex_id::missing_size, element.line, device + "no " + upper(key), junction);
            note_zeroed(element, junction);
            return false;
        }

        const std::string written = upper(key) + "=" + found->second;
        try {
            value = netlist::parse_value(found->second, report_.file, element.line);
        } catch (const netlist::ParseError&) {
            fault(pex_id::bad_size, element.line, device + written + " is not a number");
            return false;
        }
        if (!is_plain_number(found->second)) {
            fault(pex_id::suffixed_size, element.line,
                  device + written + " carries a unit suffix, which the models' scale of 1u would apply again",
                  junction);
            note_zeroed(element, junction);
            return false;
        }
        if (!(value > 0.0)) {
            fault(pex_id::zero_size, element.line, device + written + " is not positive", junction);
            note_zeroed(element, junction);
            return false;
        }
        return true;
    }

    void note_zeroed(const netlist::Element& element, bool junction)
    {
        if (junction)
            report_.zeroed.insert(element.name);
    }

    // summed in name order, so the total does not depend on the order of the lines
    void sum_junctions()
    {
        std::sort(junctions_.begin(), junctions_.end(),
                  [](const auto& one, const auto& other) { return natural_less(one.first, other.first); });
        for (const auto& [name, junction] : junctions_) {
            report_.junction_area += junction.first;
            report_.junction_perimeter += junction.second;
        }
    }

    PexReport report_;
    std::vector<std::pair<std::string, std::pair<double, double>>> junctions_;
};

using DeviceMap = std::map<std::string, const netlist::Element*, NaturalLess>;

DeviceMap devices_of(const netlist::Subckt& subckt)
{
    DeviceMap devices;
    for (const netlist::Element& element : subckt.elements)
        if (is_device(element))
            devices.emplace(element.name, &element);
    return devices;
}

std::string net_text(const std::string& net)
{
    const std::string base = base_net(net);
    return base == net ? net : base + " (" + net + ")";
}

bool same_value(const std::string& one, const std::string& other)
{
    try {
        return netlist::parse_value(one) == netlist::parse_value(other);
    } catch (const netlist::ParseError&) {
        return one == other;
    }
}

std::string joined_words(const std::vector<std::string>& words)
{
    std::string text;
    for (const std::string& word : words)
        text += (text.empty() ? "" : " ") + word;
    return text;
}

int rank(const netlist::Element& element)
{
    if (is_device(element))
        return 0;
    if (element.kind == 'R')
        return 1;
    if (element.kind == 'C')
        return 2;
    return 3;
}

std::string device_line(const netlist::Element& on, const netlist::Element& off)
{
    std::string line = on.name;
    for (const std::string& node : on.nodes)
        line += " " + node;
    line += " " + on.model;
    for (const std::string& key : kSizeKeys) {
        const netlist::Element& source = is_junction_key(key) ? off : on;
        line += " " + key + "=" + source.params.at(key);
    }
    for (const auto& [key, value] : on.params)
        if (std::find(kSizeKeys.begin(), kSizeKeys.end(), key) == kSizeKeys.end())
            line += " " + key + "=" + value;
    return line;
}

std::string element_line(const netlist::Element& element)
{
    std::string line = element.name;
    for (const std::string& node : element.nodes)
        line += " " + node;

    // a value given as r=, c= or q= is written back as that parameter only
    const std::string own_key(1, static_cast<char>(std::tolower(static_cast<unsigned char>(element.kind))));
    const bool value_as_parameter = element.params.count(own_key) || (element.kind == 'C' && element.params.count("q"));
    if (!element.value.empty() && !value_as_parameter)
        line += " " + element.value;
    if (!element.model.empty())
        line += " " + element.model;
    for (const auto& [key, value] : element.params)
        line += " " + key + "=" + value;
    return line;
}

class Merger {
public:
    Merger(const std::string& on_file, const std::string& off_file) : on_file_(on_file), off_file_(off_file) {}

    PexMerge run(const std::string& out_file)
    {
        const PexReport off = check_pex(off_file_);
        const PexReport on = check_pex(on_file_);
        check_inputs(on, off);
        if (!on.parsed || !off.parsed)
            return std::move(merge_);

        compare_cells(on.subckt, off.subckt);
        const DeviceMap on_devices = devices_of(on.subckt);
        const DeviceMap off_devices = devices_of(off.subckt);
        match(on_devices, off_devices);
        if (!merge_.ok())
            return std::move(merge_);

        merge_.zeroed_devices = on.zeroed.size();
        const std::string text = merged_text(on.subckt, off_devices);
        merge_.merged = check_pex_text(text, out_file);
        if (!merge_.merged.ok()) {
            fault(pex_id::merged_refused, out_file, 0, "the merged netlist fails the check");
            merge_.faults.insert(merge_.faults.end(), merge_.merged.faults.begin(), merge_.merged.faults.end());
            return std::move(merge_);
        }
        merge_.text = text;
        return std::move(merge_);
    }

private:
    void fault(const char* id, const std::string& file, int line, const std::string& what)
    {
        merge_.faults.push_back({id, file, line, what, false});
    }

    void check_inputs(const PexReport& on, const PexReport& off)
    {
        if (!off.ok()) {
            fault(pex_id::off_refused, off_file_, 0,
                  "the --off netlist fails the check, so its AD, AS, PD and PS cannot be taken");
            merge_.faults.insert(merge_.faults.end(), off.faults.begin(), off.faults.end());
        }

        std::vector<PexFault> others;
        for (const PexFault& raw : on.faults)
            if (!raw.junction)
                others.push_back(raw);
        if (!others.empty()) {
            fault(pex_id::on_refused, on_file_, 0,
                  "the --on netlist fails the check for more than zero, missing or suffixed AD, AS, PD or PS");
            merge_.faults.insert(merge_.faults.end(), others.begin(), others.end());
        }

        if (on.parsed && on.resistors == 0)
            fault(pex_id::roles, on_file_, 0,
                  "the --on netlist holds no resistor, so it is no extresist on netlist (are --on and --off swapped?)");
        if (off.parsed && off.resistors > 0)
            fault(pex_id::roles, off_file_, 0,
                  "the --off netlist holds " + std::to_string(off.resistors) +
                      " resistors, so it is no extresist off netlist (are --on and --off swapped?)");
    }

    std::string there(const netlist::Element& off) const { return " in " + place(off_file_, off.line); }

    void compare_cells(const netlist::Subckt& on, const netlist::Subckt& off)
    {
        if (on.name != off.name)
            fault(pex_id::cell_differs, on_file_, on.line,
                  "subcircuit " + on.name + " here, " + off.name + " in " + place(off_file_, off.line));
        if (on.ports != off.ports)
            fault(pex_id::ports_differ, on_file_, on.line,
                  "ports " + in_quotes(joined_words(on.ports)) + " here, " + in_quotes(joined_words(off.ports)) +
                      " in " + place(off_file_, off.line));
    }

    void match(const DeviceMap& on_devices, const DeviceMap& off_devices)
    {
        for (const auto& [name, on] : on_devices) {
            const auto found = off_devices.find(name);
            if (found == off_devices.end())
                fault(pex_id::unmatched, on_file_, on->line, "device " + name + " is in the --on netlist only");
            else
                compare(*on, *found->second);
        }
        for (const auto& [name, off] : off_devices)
            if (!on_devices.count(name))
                fault(pex_id::unmatched, off_file_, off->line, "device " + name + " is in the --off netlist only");
    }

    void compare(const netlist::Element& on, const netlist::Element& off)
    {
        const std::string device = "device " + on.name + ": ";
        if (on.model != off.model)
            fault(pex_id::model_differs, on_file_, on.line,
                  device + "model " + on.model + " here, " + off.model + there(off));

        const std::size_t terminals = std::min({on.nodes.size(), off.nodes.size(), std::size_t{4}});
        for (std::size_t i = 0; i < terminals; ++i)
            if (base_net(on.nodes[i]) != base_net(off.nodes[i]))
                fault(pex_id::terminal_differs, on_file_, on.line,
                      device + kTerminals[i] + " on " + net_text(on.nodes[i]) + " here, on " + net_text(off.nodes[i]) +
                          there(off));

        std::map<std::string, std::string> keys;
        for (const auto& entry : on.params)
            keys.insert(entry);
        for (const auto& entry : off.params)
            keys.insert(entry);
        for (const auto& entry : keys) {
            const std::string& key = entry.first;
            if (is_junction_key(key))
                continue;
            const auto mine = on.params.find(key);
            const auto theirs = off.params.find(key);
            const std::string name = upper(key);
            if (mine == on.params.end() || theirs == off.params.end())
                fault(pex_id::parameter_differs, on_file_, on.line,
                      device + name + (mine == on.params.end() ? " missing here, " + theirs->second
                                                               : "=" + mine->second + " here, missing") + there(off));
            else if (!same_value(mine->second, theirs->second))
                fault(pex_id::parameter_differs, on_file_, on.line,
                      device + name + "=" + mine->second + " here, " + theirs->second + there(off));
        }
    }

    std::string merged_text(const netlist::Subckt& on, const DeviceMap& off_devices) const
    {
        std::vector<const netlist::Element*> elements;
        for (const netlist::Element& element : on.elements)
            elements.push_back(&element);
        std::sort(elements.begin(), elements.end(), [](const netlist::Element* one, const netlist::Element* other) {
            if (rank(*one) != rank(*other))
                return rank(*one) < rank(*other);
            return natural_less(one->name, other->name);
        });

        std::string text = "* written by pexcheck merge from " + fs::path(on_file_).filename().string() +
                           ", with AD, AS, PD and PS from " + fs::path(off_file_).filename().string() + "\n";
        text += ".subckt " + on.name;
        for (const std::string& port : on.ports)
            text += " " + port;
        text += "\n";
        for (const netlist::Element* element : elements) {
            if (is_device(*element))
                text += device_line(*element, *off_devices.at(element->name)) + "\n";
            else
                text += element_line(*element) + "\n";
        }
        text += ".ends\n";
        return text;
    }

    std::string on_file_;
    std::string off_file_;
    PexMerge merge_;
};

}  // namespace

std::string PexFault::text() const
{
    return place(file, line) + ": " + id + ": " + what;
}

std::string PexReport::line() const
{
    return file + ": cell " + subckt.name + ", " + std::to_string(devices) + " devices, junction area " +
           number_text(junction_area) + " um2, perimeter " + number_text(junction_perimeter) + " um";
}

std::string PexMerge::summary() const
{
    return merged.subckt.name + "," + std::to_string(merged.devices) + "," + std::to_string(zeroed_devices) + "," +
           number_text(merged.junction_area) + "\n";
}

bool is_mos_model(const std::string& model)
{
    const std::string name = lower(model);
    const std::string prefix = "sky130_fd_pr__";
    if (name.compare(0, prefix.size(), prefix) != 0)
        return false;
    return name.find("nfet", prefix.size()) != std::string::npos ||
           name.find("pfet", prefix.size()) != std::string::npos;
}

std::string base_net(const std::string& net)
{
    std::size_t end = net.size();
    while (end > 0 && is_digit(net[end - 1]))
        --end;
    if (end == net.size() || end < 3 || net[end - 2] != '.' || (net[end - 1] != 't' && net[end - 1] != 'n'))
        return net;
    return net.substr(0, end - 2);
}

bool natural_less(const std::string& one, const std::string& other)
{
    std::size_t i = 0;
    std::size_t j = 0;
    while (i < one.size() && j < other.size()) {
        if (is_digit(one[i]) && is_digit(other[j])) {
            std::size_t one_end = i;
            std::size_t other_end = j;
            while (one_end < one.size() && is_digit(one[one_end]))
                ++one_end;
            while (other_end < other.size() && is_digit(other[other_end]))
                ++other_end;
            while (i + 1 < one_end && one[i] == '0')
                ++i;
            while (j + 1 < other_end && other[j] == '0')
                ++j;
            if (one_end - i != other_end - j)
                return one_end - i < other_end - j;
            const int order = one.compare(i, one_end - i, other, j, other_end - j);
            if (order != 0)
                return order < 0;
            i = one_end;
            j = other_end;
            continue;
        }
        if (one[i] != other[j])
            return static_cast<unsigned char>(one[i]) < static_cast<unsigned char>(other[j]);
        ++i;
        ++j;
    }
    if (one.size() - i != other.size() - j)
        return one.size() - i < other.size() - j;
    return one < other;
}

PexReport check_pex_text(const std::string& text, const std::string& file)
{
    return Checker(file).run(text);
}

PexReport check_pex(const std::string& path)
{
    std::error_code error;
    std::ifstream stream(path, std::ios::binary);
    if (!fs::is_regular_file(path, error) || !stream) {
        PexReport report;
        report.file = path;
        report.faults.push_back({pex_id::missing_file, path, 0, "cannot read " + in_quotes(path)});
        return report;
    }

    std::ostringstream text;
    text << stream.rdbuf();
    if (stream.bad()) {
        PexReport report;
        report.file = path;
        report.faults.push_back({pex_id::missing_file, path, 0, "read error in " + in_quotes(path)});
        return report;
    }
    return check_pex_text(text.str(), path);
}

PexMerge merge_pex(const std::string& on_file, const std::string& off_file, const std::string& out_file)
{
    return Merger(on_file, off_file).run(out_file);
}

std::vector<PexFault> write_all(const std::vector<std::pair<std::string, std::string>>& files)
{
    std::vector<PexFault> faults;
    std::vector<std::string> partials;

    for (const auto& [path, text] : files) {
        const std::string partial = path + ".partial";
        std::ofstream stream(partial, std::ios::binary | std::ios::trunc);
        stream << text;
        stream.close();
        partials.push_back(partial);
        if (!stream) {
            faults.push_back({pex_id::unwritable, path, 0, "cannot write " + in_quotes(partial)});
            break;
        }
    }

    for (std::size_t i = 0; faults.empty() && i < partials.size(); ++i) {
        std::error_code error;
        fs::rename(partials[i], files[i].first, error);
        if (error)
            faults.push_back({pex_id::unwritable, files[i].first, 0,
                              "cannot move " + in_quotes(partials[i]) + " into place: " + error.message()});
    }

    if (!faults.empty())
        for (const std::string& partial : partials) {
            std::error_code ignored;
            fs::remove(partial, ignored);
        }
    return faults;
}

}  // namespace cellchar
