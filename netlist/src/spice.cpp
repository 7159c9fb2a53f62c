#include "netlist/spice.hpp"

#include <algorithm>
#include <cctype>
#include <charconv>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <set>
#include <sstream>
#include <system_error>
#include <utility>

namespace netlist {

namespace {

std::string describe(const std::string& id, const std::string& file, int line, const std::string& what)
{
    std::string text;
    if (!file.empty()) {
        text += file;
        if (line > 0)
            text += ":" + std::to_string(line);
        text += ": ";
    } else if (line > 0) {
        text += "line " + std::to_string(line) + ": ";
    }
    return text + id + ": " + what;
}

bool is_space(char c)
{
    return c == ' ' || c == '\t';
}

bool is_alpha(char c)
{
    return std::isalpha(static_cast<unsigned char>(c)) != 0;
}

bool is_digit(char c)
{
    return c >= '0' && c <= '9';
}

std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::string trim(const std::string& text)
{
    std::size_t first = 0;
    std::size_t last = text.size();
    while (first < last && is_space(text[first]))
        ++first;
    while (last > first && is_space(text[last - 1]))
        --last;
    return text.substr(first, last - first);
}

std::string in_quotes(const std::string& token)
{
    return "'" + token + "'";
}

// '$' and ';' only open a comment after whitespace, so node names such as a$1 survive
std::string strip_comment(const std::string& text)
{
    char quote = 0;
    int depth = 0;
    for (std::size_t i = 0; i < text.size(); ++i) {
        const char c = text[i];
        if (quote) {
            if (c == quote)
                quote = 0;
            continue;
        }
        if (c == '"' || c == '\'') {
            quote = c;
        } else if (c == '(' || c == '{') {
            ++depth;
        } else if (c == ')' || c == '}') {
            if (depth > 0)
                --depth;
        } else if (depth == 0 && (c == '$' || c == ';') && (i == 0 || is_space(text[i - 1]))) {
            return text.substr(0, i);
        }
    }
    return text;
}

struct LogicalLine {
    std::string text;
    int line = 0;
};

struct Fields {
    std::vector<std::string> positional;
    std::map<std::string, std::string> params;
};

class Reader {
public:
    // a model library file may hold nothing but parameters, models and includes
    Reader(std::string file, bool library) : file_(std::move(file)), library_(library) {}

    Netlist read(const std::string& text);

private:
    [[noreturn]] void fail(const char* id, const std::string& what) const
    {
        throw ParseError(id, file_, line_, what);
    }

    std::vector<LogicalLine> split_lines(const std::string& text);
    void check_characters(const std::string& text);
    std::vector<std::string> tokenize(const std::string& text);
    Fields split_fields(const std::vector<std::string>& tokens, std::size_t first);
    void check_names(const std::vector<std::string>& names);

    void read_card(const std::vector<std::string>& tokens);
    void open_subckt(const std::vector<std::string>& tokens);
    void close_subckt(const std::vector<std::string>& tokens);
    void read_element(const std::vector<std::string>& tokens);
    void read_reference(const std::string& card, const std::vector<std::string>& tokens);
    void read_locals(const std::vector<std::string>& tokens);

    std::string file_;
    bool library_ = false;
    int line_ = 0;
    Netlist netlist_;
    bool inside_ = false;
    std::string section_;
    std::set<std::string> top_names_;
    std::set<std::string> subckt_names_;
};

std::vector<LogicalLine> Reader::split_lines(const std::string& text)
{
    std::vector<LogicalLine> lines;
    std::istringstream stream(text);
    std::string raw;
    int number = 0;

    while (std::getline(stream, raw)) {
        ++number;
        line_ = number;
        if (!raw.empty() && raw.back() == '\r')
            raw.pop_back();
        if (number == 1 && raw.compare(0, 3, "\xEF\xBB\xBF") == 0)
            raw.erase(0, 3);

        std::string content = trim(raw);
        if (content.empty() || content[0] == '*')
            continue;
        content = trim(strip_comment(content));
        if (content.empty())
            continue;
        check_characters(content);

        if (content[0] == '+') {
            if (lines.empty())
                fail(error_id::orphan_continuation, "continuation " + in_quotes(content) + " has no line to continue");
            lines.back().text += " " + content.substr(1);
            continue;
        }
        lines.push_back({content, number});
    }
    return lines;
}

void Reader::check_characters(const std::string& text)
{
    for (std::size_t i = 0; i < text.size(); ++i) {
        const auto code = static_cast<unsigned char>(text[i]);
        if ((code >= 0x20 && code != 0x7f) || code == '\t')
            continue;

        std::size_t first = i;
        std::size_t last = i;
        while (first > 0 && !is_space(text[first - 1]))
            --first;
        while (last < text.size() && !is_space(text[last]))
            ++last;
        char hex[8];
        std::snprintf(hex, sizeof hex, "0x%02x", static_cast<unsigned>(code));
        fail(error_id::bad_character, std::string("control character ") + hex + " in " +
                                          in_quotes(text.substr(first, last - first)));
    }
}

// whitespace splits tokens and '=' stands alone, except inside quotes, braces and parentheses
std::vector<std::string> Reader::tokenize(const std::string& text)
{
    std::vector<std::string> tokens;
    std::string current;
    std::vector<char> closers;
    char quote = 0;

    auto flush = [&] {
        if (!current.empty())
            tokens.push_back(current);
        current.clear();
    };

    for (const char c : text) {
        if (quote) {
            current += c;
            if (c == quote)
                quote = 0;
            continue;
        }
        if (c == '"' || c == '\'') {
            quote = c;
            current += c;
        } else if (c == '(' || c == '{') {
            closers.push_back(c == '(' ? ')' : '}');
            current += c;
        } else if (c == ')' || c == '}') {
            current += c;
            if (closers.empty() || closers.back() != c)
                fail(error_id::unbalanced, std::string("unbalanced '") + c + "' in " + in_quotes(current));
            closers.pop_back();
        } else if (!closers.empty()) {
            current += c;
        } else if (is_space(c)) {
            flush();
        } else if (c == '=') {
            flush();
            tokens.emplace_back("=");
        } else {
            current += c;
        }
    }

    if (quote)
        fail(error_id::unbalanced, std::string("unterminated ") + quote + " in " + in_quotes(current));
    if (!closers.empty())
        fail(error_id::unbalanced, std::string("missing '") + closers.back() + "' in " + in_quotes(current));
    flush();
    return tokens;
}

bool is_key(const std::string& token)
{
    if (token.empty() || !(is_alpha(token[0]) || token[0] == '_'))
        return false;
    return std::all_of(token.begin(), token.end(), [](char c) {
        return is_alpha(c) || is_digit(c) || c == '_' || c == '.';
    });
}

// positional tokens, then key=value pairs with 'key = value' folded together
Fields Reader::split_fields(const std::vector<std::string>& tokens, std::size_t first)
{
    Fields fields;
    bool in_params = false;

    for (std::size_t i = first; i < tokens.size();) {
        const std::string& token = tokens[i];
        if (token == "=")
            fail(error_id::bad_key, "'=' without a parameter name");

        if (lower(token) == "params:") {
            if (in_params)
                fail(error_id::unexpected_token, "unexpected " + in_quotes(token));
            in_params = true;
            ++i;
            continue;
        }

        if (i + 1 < tokens.size() && tokens[i + 1] == "=") {
            if (!is_key(token))
                fail(error_id::bad_key, "bad parameter name " + in_quotes(token));
            // in 'w = l=1' the token after '=' is the next key, so w has no value
            const bool next_is_key = i + 3 < tokens.size() && tokens[i + 3] == "=";
            if (i + 2 >= tokens.size() || tokens[i + 2] == "=" || next_is_key)
                fail(error_id::empty_value, "parameter " + in_quotes(token) + " has no value");
            const std::string key = lower(token);
            if (!fields.params.emplace(key, tokens[i + 2]).second)
                fail(error_id::duplicate_param, "parameter " + in_quotes(key) + " given twice");
            in_params = true;
            i += 3;
            continue;
        }

        if (in_params)
            fail(error_id::unexpected_token, "unexpected " + in_quotes(token) + " among parameters");
        fields.positional.push_back(token);
        ++i;
    }
    return fields;
}

// expressions and strings can never stand for a node or a model
void Reader::check_names(const std::vector<std::string>& names)
{
    for (const std::string& name : names) {
        const char c = name[0];
        if (c == '{' || c == '(' || c == '"' || c == '\'')
            fail(error_id::bad_name, in_quotes(name) + " where a name is expected");
    }
}

Netlist Reader::read(const std::string& text)
{
    netlist_.file = file_;

    for (const LogicalLine& logical : split_lines(text)) {
        line_ = logical.line;
        const std::vector<std::string> tokens = tokenize(logical.text);
        if (tokens[0][0] == '.')
            read_card(tokens);
        else
            read_element(tokens);
    }

    if (inside_) {
        const Subckt& open = netlist_.subckts.back();
        line_ = open.line;
        fail(error_id::unclosed_subckt, "subcircuit " + in_quotes(open.name) + " has no .ends");
    }
    if (netlist_.subckts.empty() && netlist_.top.empty() && !library_) {
        line_ = 0;
        fail(error_id::empty_netlist, "empty netlist");
    }
    return std::move(netlist_);
}

void Reader::read_card(const std::vector<std::string>& tokens)
{
    const std::string card = lower(tokens[0]);

    if (card == ".subckt") {
        open_subckt(tokens);
        return;
    }
    if (card == ".ends") {
        close_subckt(tokens);
        return;
    }

    if (card == ".include" || card == ".inc" || card == ".lib" || card == ".endl") {
        read_reference(card, tokens);
        return;
    }
    if (card == ".param" && inside_) {
        read_locals(tokens);
        return;
    }

    static const std::set<std::string> ignored = {
        ".end", ".global", ".model", ".option", ".options", ".param",
    };
    if (ignored.count(card) == 0)
        fail(error_id::unknown_card, "unknown card " + in_quotes(tokens[0]));
}

std::string unquoted(const std::string& token)
{
    if (token.size() >= 2 && (token[0] == '"' || token[0] == '\'') && token.back() == token[0])
        return token.substr(1, token.size() - 2);
    return token;
}

// includes are recorded with the section that holds them, and read_library follows them
void Reader::read_reference(const std::string& card, const std::vector<std::string>& tokens)
{
    if (card == ".endl") {
        section_.clear();
        return;
    }
    if (tokens.size() < 2)
        fail(error_id::missing_name, in_quotes(tokens[0]) + " without a " + (card == ".lib" ? "section" : "file"));
    if (card == ".lib" && tokens.size() == 2) {
        section_ = tokens[1];
        netlist_.sections.push_back(section_);
        return;
    }

    Include include;
    include.path = unquoted(tokens[1]);
    if (card == ".lib")
        include.section = tokens[2];
    include.within = section_;
    include.line = line_;
    netlist_.includes.push_back(std::move(include));
}

// A .param value runs to the next 'name =', as in ngspice, because the kit writes unbraced expressions
// with blanks in them (swx_vth0_mm = a * b).
void Reader::read_locals(const std::vector<std::string>& tokens)
{
    auto starts_pair = [&](std::size_t i) { return i + 1 < tokens.size() && tokens[i + 1] == "="; };

    std::size_t i = 1;
    while (i < tokens.size()) {
        const std::string& key = tokens[i];
        if (!starts_pair(i))
            fail(error_id::unexpected_token, "unexpected " + in_quotes(key) + " in .param");
        if (!is_key(key))
            fail(error_id::bad_key, "bad parameter name " + in_quotes(key));

        std::string value;
        for (i += 2; i < tokens.size() && !starts_pair(i); ++i)
            value += (value.empty() ? "" : " ") + tokens[i];
        if (value.empty())
            fail(error_id::empty_value, "parameter " + in_quotes(key) + " has no value");
        netlist_.subckts.back().locals[lower(key)] = value;
    }
}

void Reader::open_subckt(const std::vector<std::string>& tokens)
{
    if (inside_)
        fail(error_id::nested_subckt, "subcircuit " + in_quotes(tokens.size() > 1 ? tokens[1] : tokens[0]) +
                                          " opened inside " + in_quotes(netlist_.subckts.back().name));

    Fields fields = split_fields(tokens, 1);
    if (fields.positional.empty())
        fail(error_id::missing_name, in_quotes(tokens[0]) + " without a name");

    const std::string& name = fields.positional[0];
    if (netlist_.find(name))
        fail(error_id::duplicate_subckt, "subcircuit " + in_quotes(name) + " defined twice");

    check_names(fields.positional);

    Subckt subckt;
    subckt.name = name;
    subckt.ports.assign(fields.positional.begin() + 1, fields.positional.end());
    subckt.params = std::move(fields.params);
    subckt.section = section_;
    subckt.line = line_;
    netlist_.subckts.push_back(std::move(subckt));
    inside_ = true;
    subckt_names_.clear();
}

void Reader::close_subckt(const std::vector<std::string>& tokens)
{
    if (!inside_)
        fail(error_id::stray_ends, in_quotes(tokens[0]) + " without .subckt");

    const Fields fields = split_fields(tokens, 1);
    if (!fields.params.empty())
        fail(error_id::unexpected_token, "unexpected parameter " + in_quotes(fields.params.begin()->first));
    if (fields.positional.size() > 1)
        fail(error_id::unexpected_token, "unexpected " + in_quotes(fields.positional[1]));

    const std::string& open = netlist_.subckts.back().name;
    if (!fields.positional.empty() && fields.positional[0] != open)
        fail(error_id::ends_mismatch, in_quotes(tokens[0] + " " + fields.positional[0]) + " closes " + in_quotes(open));

    inside_ = false;
}

void Reader::read_element(const std::vector<std::string>& tokens)
{
    const std::string& name = tokens[0];
    if (!is_alpha(name[0]))
        fail(error_id::unknown_line, "cannot classify line starting with " + in_quotes(name));

    Element element;
    element.name = name;
    element.kind = static_cast<char>(std::toupper(static_cast<unsigned char>(name[0])));
    element.line = line_;

    Fields fields = split_fields(tokens, 1);
    std::vector<std::string>& positional = fields.positional;
    element.params = std::move(fields.params);

    auto require = [&](std::size_t minimum, const char* what) {
        if (positional.size() < minimum)
            fail(error_id::too_few_tokens, in_quotes(name) + " needs " + what);
    };
    auto forbid_beyond = [&](std::size_t maximum) {
        if (positional.size() > maximum)
            fail(error_id::unexpected_token, "unexpected " + in_quotes(positional[maximum]) + " after " +
                                                 in_quotes(positional[maximum - 1]));
    };

    switch (element.kind) {
    case 'X':
        require(2, "nodes and a subcircuit name");
        element.model = positional.back();
        positional.pop_back();
        element.nodes = std::move(positional);
        break;

    case 'M':
        require(5, "4 nodes and a model");
        forbid_beyond(5);
        element.model = positional[4];
        element.nodes.assign(positional.begin(), positional.begin() + 4);
        break;

    // value as a number, an expression or r=/c=, then an optional model name
    case 'C':
    case 'R': {
        require(2, "2 nodes");
        forbid_beyond(4);
        element.nodes.assign(positional.begin(), positional.begin() + 2);

        std::size_t next = 2;
        if (next < positional.size() && !is_alpha(positional[next][0]))
            element.value = positional[next++];
        if (next < positional.size()) {
            if (!is_alpha(positional[next][0]))
                fail(error_id::unexpected_token, "unexpected " + in_quotes(positional[next]) + " after " +
                                                     in_quotes(positional[next - 1]));
            element.model = positional[next];
        }

        // a capacitor may give its charge instead, as the kit's varactors do (q='...')
        std::vector<std::string> keys = {std::string(1, static_cast<char>(std::tolower(element.kind)))};
        if (element.kind == 'C')
            keys.emplace_back("q");
        for (const std::string& key : keys) {
            const auto named = element.params.find(key);
            if (named == element.params.end())
                continue;
            if (!element.value.empty())
                fail(error_id::duplicate_param, in_quotes(name) + " has a value and " + in_quotes(named->first + "="));
            element.value = named->second;
        }
        if (element.value.empty() && element.model.empty())
            fail(error_id::too_few_tokens, in_quotes(name) + " needs a value or a model");
        if (!element.value.empty() && element.value[0] != '{' && element.value[0] != '\'')
            parse_value(element.value, file_, line_);
        break;
    }

    case 'D':
    case 'Q':
    case 'J':
        require(element.kind == 'D' ? 3 : 4, "nodes and a model");
        element.model = positional.back();
        positional.pop_back();
        element.nodes = std::move(positional);
        break;

    // sources and the rest: two nodes, then the remaining tokens kept as the value
    default:
        require(2, "2 nodes");
        element.nodes.assign(positional.begin(), positional.begin() + 2);
        for (std::size_t i = 2; i < positional.size(); ++i) {
            if (!element.value.empty())
                element.value += ' ';
            element.value += positional[i];
        }
        break;
    }

    check_names(element.nodes);
    if (!element.model.empty())
        check_names({element.model});

    std::set<std::string>& names = inside_ ? subckt_names_ : top_names_;
    if (!names.insert(name).second)
        fail(error_id::duplicate_element, "element " + in_quotes(name) + " appears twice");

    if (inside_)
        netlist_.subckts.back().elements.push_back(std::move(element));
    else
        netlist_.top.push_back(std::move(element));
}

}  // namespace

ParseError::ParseError(const std::string& id, const std::string& file, int line, const std::string& what)
    : std::runtime_error(describe(id, file, line, what)), id_(id), file_(file), line_(line)
{
}

const Subckt* Netlist::find(const std::string& name) const
{
    for (const Subckt& subckt : subckts)
        if (subckt.name == name)
            return &subckt;
    return nullptr;
}

double parse_value(const std::string& text, const std::string& file, int line)
{
    auto fail = [&](const std::string& why) {
        throw ParseError(error_id::bad_number, file, line, why + " " + in_quotes(text));
    };

    // mantissa
    std::size_t pos = 0;
    std::string mantissa;
    if (pos < text.size() && (text[pos] == '+' || text[pos] == '-')) {
        if (text[pos] == '-')
            mantissa += '-';
        ++pos;
    }
    std::size_t digits = 0;
    while (pos < text.size() && is_digit(text[pos])) {
        mantissa += text[pos++];
        ++digits;
    }
    if (pos < text.size() && text[pos] == '.') {
        mantissa += text[pos++];
        while (pos < text.size() && is_digit(text[pos])) {
            mantissa += text[pos++];
            ++digits;
        }
    }
    if (digits == 0)
        fail("not a number");

    // exponent, clamped so a silly one overflows below instead of wrapping
    long exponent = 0;
    if (pos < text.size() && (text[pos] == 'e' || text[pos] == 'E')) {
        ++pos;
        bool negative = false;
        if (pos < text.size() && (text[pos] == '+' || text[pos] == '-'))
            negative = text[pos++] == '-';
        if (pos >= text.size() || !is_digit(text[pos]))
            fail("incomplete exponent in");
        while (pos < text.size() && is_digit(text[pos]))
            exponent = std::min(exponent * 10 + (text[pos++] - '0'), 100000L);
        if (negative)
            exponent = -exponent;
    }

    // scale suffix, then unit letters
    const std::string rest = lower(text.substr(pos));
    bool mil = false;
    std::size_t suffix = 0;
    if (rest.compare(0, 3, "meg") == 0) {
        exponent += 6;
        suffix = 3;
    } else if (rest.compare(0, 3, "mil") == 0) {
        mil = true;
        suffix = 3;
    } else if (!rest.empty()) {
        static const std::string letters = "fpnumkgt";
        static const int scales[] = {-15, -12, -9, -6, -3, 3, 9, 12};
        const std::size_t index = letters.find(rest[0]);
        if (index != std::string::npos) {
            exponent += scales[index];
            suffix = 1;
        }
    }
    if (!std::all_of(rest.begin() + static_cast<std::ptrdiff_t>(suffix), rest.end(), is_alpha))
        fail("unexpected characters in");

    // one correctly rounded conversion, so 420000u is exactly the double nearest 0.42
    const std::string normal = mantissa + "e" + std::to_string(exponent);
    double value = 0.0;
    const auto [end, error] = std::from_chars(normal.data(), normal.data() + normal.size(), value);
    if (error != std::errc() || end != normal.data() + normal.size())
        fail("out of range");
    return mil ? value * 25.4e-6 : value;
}

Netlist read_string(const std::string& text, const std::string& file)
{
    return Reader(file, false).read(text);
}

namespace {

std::string file_text(const std::string& path, const std::string& from, int line)
{
    std::error_code error;
    std::ifstream stream(path, std::ios::binary);
    if (!std::filesystem::is_regular_file(path, error) || !stream)
        throw ParseError(error_id::missing_file, from.empty() ? path : from, line, "cannot open " + in_quotes(path));

    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}

bool same_name(const std::string& one, const std::string& other)
{
    return lower(one) == lower(other);
}

class LibraryReader {
public:
    explicit LibraryReader(Library& library) : library_(library) {}

    // a file read for a section keeps only what lies in that section, and a plain include is read for none
    void read(const std::string& path, const std::string& section, const std::string& from, int line)
    {
        const std::string normal = std::filesystem::path(path).lexically_normal().string();
        if (!visited_.insert(normal + "\n" + lower(section)).second)
            return;

        const std::string text = file_text(normal, from, line);
        Netlist netlist;
        try {
            netlist = Reader(normal, true).read(text);
        } catch (const ParseError& error) {
            if (from.empty())
                throw;
            library_.unread.push_back(error);
            return;
        }

        if (!section.empty() && std::none_of(netlist.sections.begin(), netlist.sections.end(),
                                             [&](const std::string& name) { return same_name(name, section); }))
            throw ParseError(error_id::missing_section, from.empty() ? normal : from, line,
                             "no section " + in_quotes(section) + " in " + in_quotes(normal));

        const std::vector<Include> includes = std::move(netlist.includes);
        netlist.includes.clear();
        netlist.subckts.erase(std::remove_if(netlist.subckts.begin(), netlist.subckts.end(),
                                             [&](const Subckt& subckt) { return !same_name(subckt.section, section); }),
                              netlist.subckts.end());
        library_.netlists.push_back(std::move(netlist));

        const std::filesystem::path folder = std::filesystem::path(normal).parent_path();
        for (const Include& include : includes) {
            if (!same_name(include.within, section))
                continue;
            std::filesystem::path target(include.path);
            if (target.is_relative())
                target = folder / target;
            read(target.string(), include.section, normal, include.line);
        }
    }

private:
    Library& library_;
    std::set<std::string> visited_;
};

}  // namespace

Netlist read_file(const std::string& path)
{
    return read_string(file_text(path, "", 0), path);
}

Library read_library(const std::string& path, const std::string& section)
{
    Library library;
    library.file = path;
    library.section = section;
    LibraryReader(library).read(path, section, "", 0);
    return library;
}

const Subckt* Library::find(const std::string& name, const Netlist** holder) const
{
    for (const Netlist& netlist : netlists)
        for (const Subckt& subckt : netlist.subckts)
            if (same_name(subckt.name, name)) {
                if (holder)
                    *holder = &netlist;
                return &subckt;
            }
    return nullptr;
}

}  // namespace netlist
