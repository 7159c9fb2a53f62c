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
    std::vector<Element> elements;
    int line = 0;
};

struct Netlist {
    std::string file;
    std::vector<Subckt> subckts;
    std::vector<Element> top;               // elements outside any subcircuit
    const Subckt* find(const std::string& name) const;
};

// SPICE number with engineering suffix (f p n u m k meg g t) or exponent; throws ParseError
double parse_value(const std::string& text, const std::string& file = "", int line = 0);

Netlist read_file(const std::string& path);
Netlist read_string(const std::string& text, const std::string& file = "<string>");

}  // namespace netlist
