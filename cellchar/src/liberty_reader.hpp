#pragma once

#include <string>
#include <vector>

namespace liberty {

// message IDs carried by cellchar::CharError
namespace error_id {
inline constexpr char missing_file[] = "LIB-001";
inline constexpr char unbalanced_brace[] = "LIB-002";
inline constexpr char unterminated_string[] = "LIB-003";
inline constexpr char unterminated_comment[] = "LIB-004";
inline constexpr char garbled_statement[] = "LIB-005";
inline constexpr char garbled_number[] = "LIB-006";
inline constexpr char bad_table[] = "LIB-007";
inline constexpr char missing_attribute[] = "LIB-008";
}  // namespace error_id

struct Attribute {
    std::string name;
    std::vector<std::string> values;  // unquoted value of a simple attribute, or arguments of a complex one
    bool complex = false;
    int line = 0;
};

struct Group {
    std::string type;                 // library, cell, pin, timing, cell_rise ...
    std::vector<std::string> args;    // unquoted
    std::vector<Attribute> attributes;
    std::vector<Group> groups;
    int line = 0;

    const Attribute* attribute(const std::string& name) const;
    // value of a simple attribute, or a CharError naming the group and its line
    std::string value(const std::string& name) const;
    // first child of that type, and with that first argument unless arg is empty
    const Group* group(const std::string& type, const std::string& arg = "") const;
    std::vector<const Group*> groups_of(const std::string& type) const;
};

// the top group, normally library
Group read_file(const std::string& path);
Group read_string(const std::string& text, const std::string& file = "<string>");

// "0.01, 0.5,1.5" gives {0.01, 0.5, 1.5}, and an empty or garbled entry throws
std::vector<double> numbers(const std::string& list);

// rows of the values attribute of a table group, which must be present and rectangular
std::vector<std::vector<double>> table_values(const Group& table);

}  // namespace liberty
