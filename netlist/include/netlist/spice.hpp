#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

namespace netlist {

// message IDs carried by ParseError
namespace error_id {
inline constexpr char missing_file[] = "NET-001";
inline constexpr char empty_netlist[] = "NET-002";
inline constexpr char bad_number[] = "NET-003";
inline constexpr char unknown_card[] = "NET-004";
inline constexpr char nested_subckt[] = "NET-005";
inline constexpr char stray_ends[] = "NET-006";
inline constexpr char unclosed_subckt[] = "NET-007";
inline constexpr char ends_mismatch[] = "NET-008";
inline constexpr char missing_name[] = "NET-009";
inline constexpr char duplicate_subckt[] = "NET-010";
inline constexpr char unknown_line[] = "NET-011";
inline constexpr char orphan_continuation[] = "NET-012";
inline constexpr char too_few_tokens[] = "NET-013";
inline constexpr char unexpected_token[] = "NET-014";
inline constexpr char empty_value[] = "NET-015";
inline constexpr char bad_key[] = "NET-016";
inline constexpr char duplicate_param[] = "NET-017";
inline constexpr char unbalanced[] = "NET-018";
inline constexpr char bad_character[] = "NET-019";
inline constexpr char duplicate_element[] = "NET-020";
inline constexpr char bad_name[] = "NET-021";
inline constexpr char missing_section[] = "NET-022";
}  // namespace error_id

// error carrying a message ID, the file and the line it concerns
class ParseError : public std::runtime_error {
public:
    ParseError(const std::string& id, const std::string& file, int line, const std::string& what);
    const std::string& id() const { return id_; }
    const std::string& file() const { return file_; }
    int line() const { return line_; }

private:
    std::string id_;
    std::string file_;
    int line_;
};

// one element line: X (subcircuit call, also kit MOS models), M, C, R
struct Element {
    std::string name;                       // as written, e.g. XPD1
    char kind = 'X';                        // first letter, upper case
    std::vector<std::string> nodes;         // in order
    std::string model;                      // subcircuit or model name; empty for C and R without a model
    std::string value;                      // C and R value as written, trailing tokens of other kinds
    std::map<std::string, std::string> params;  // lower-case keys, values as written
    int line = 0;
};

struct Subckt {
    std::string name;
    std::vector<std::string> ports;
    std::map<std::string, std::string> params;  // defaults from the .subckt line, lower-case keys
    std::map<std::string, std::string> locals;  // .param lines inside the subcircuit, lower-case keys
    std::vector<Element> elements;
    std::string section;                    // the .lib section that holds it, empty outside any
    int line = 0;
};

// an .include card, or a .lib card that names a file and a section
struct Include {
    std::string path;                       // as written, less quotes
    std::string section;                    // empty for .include
    std::string within;                     // the .lib section that holds the card, empty outside any
    int line = 0;
};

struct Netlist {
    std::string file;
    std::vector<Subckt> subckts;
    std::vector<Element> top;               // elements outside any subcircuit
    std::vector<Include> includes;          // recorded, not followed
    std::vector<std::string> sections;      // names of the .lib sections the file opens
    const Subckt* find(const std::string& name) const;
};

// one section of a model library with every file that it includes, as ngspice reads it for '.lib FILE SECTION'
struct Library {
    std::string file;
    std::string section;
    std::vector<Netlist> netlists;          // in the order they are included, each file once
    std::vector<ParseError> unread;         // included files that the reader refuses, each with its first error

    // the first definition of a subcircuit in the section, names compared as ngspice does, ignoring case
    const Subckt* find(const std::string& name, const Netlist** holder = nullptr) const;
};

// SPICE number with engineering suffix (f p n u m k meg g t) or exponent; throws ParseError
double parse_value(const std::string& text, const std::string& file = "", int line = 0);

Netlist read_file(const std::string& path);
Netlist read_string(const std::string& text, const std::string& file = "<string>");

// Follows .include and '.lib FILE SECTION' cards from the section, paths relative to the file that names
// them. The library file and every included one must exist, and the library must hold the section.
Library read_library(const std::string& path, const std::string& section);

}  // namespace netlist
