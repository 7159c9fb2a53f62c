#include "corner.hpp"

#include <fstream>
#include <set>
#include <sstream>

#include "error.hpp"
#include "netlist/spice.hpp"

namespace cellchar {

namespace {

std::string trim(const std::string& text)
{
    auto first = text.find_first_not_of(" \t\r");
    if (first == std::string::npos)
        return "";
    auto last = text.find_last_not_of(" \t\r");
    return text.substr(first, last - first + 1);
}

}  // namespace

std::vector<Corner> parse_corners(const std::string& text, const std::string& file)
{
    std::vector<Corner> corners;
    std::vector<std::set<std::string>> keys;
    bool in_corner = false;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;
    auto fail = [&](const std::string& what) {
        throw CharError("CC-030", file + ":" + std::to_string(number) + ": " + what);
    };

    while (std::getline(stream, raw)) {
        ++number;
        std::string line = trim(raw.substr(0, raw.find('#')));
        if (line.empty())
            continue;
        if (line.front() == '[') {
            in_corner = line == "[[corner]]";
            if (in_corner) {
                corners.emplace_back();
                keys.emplace_back();
            }
            continue;
        }
        if (!in_corner)
            continue;

        auto equals = line.find('=');
        if (equals == std::string::npos)
            fail("'" + line + "' is not key = value");
        std::string key = trim(line.substr(0, equals));
        std::string value = trim(line.substr(equals + 1));
        if (!keys.back().insert(key).second)
            fail("corner key '" + key + "' given twice");
        Corner& corner = corners.back();
        auto string_value = [&] {
            if (value.size() < 2 || value.front() != '"' || value.back() != '"')
                fail("'" + key + "' needs a quoted string");
            return value.substr(1, value.size() - 2);
        };
        auto number_value = [&] {
            try {
                return netlist::parse_value(value, file, number);
            } catch (const netlist::ParseError&) {
                fail("'" + key + "' needs a number, not '" + value + "'");
            }
            return 0.0;
        };
        if (key == "name")
            corner.name = string_value();
        else if (key == "process")
            corner.process = string_value();
        else if (key == "vdd")
            corner.vdd = number_value();
        else if (key == "temp")
            corner.temp = number_value();
    }

    for (std::size_t index = 0; index < corners.size(); ++index)
        for (const char* key : {"name", "process", "vdd", "temp"})
            if (!keys[index].count(key))
                throw CharError("CC-031", file + ": corner " + std::to_string(index + 1) + " has no " + key);
    if (corners.empty())
        throw CharError("CC-031", file + ": no [[corner]] table");
    return corners;
}

std::vector<Corner> read_corners(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw CharError("CC-032", "cannot read the corners from " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_corners(text.str(), path);
}

}  // namespace cellchar
