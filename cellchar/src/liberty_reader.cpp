#include "liberty_reader.hpp"

#include "error.hpp"

#include <charconv>
#include <filesystem>
#include <fstream>
#include <system_error>
#include <utility>

namespace liberty {

using cellchar::CharError;

namespace {

std::string in_quotes(const std::string& text)
{
    return "'" + text + "'";
}

std::string at(const std::string& file, int line)
{
    return file + ":" + std::to_string(line) + ": ";
}

std::string describe(const Group& group)
{
    std::string text = group.type + " (";
    for (std::size_t i = 0; i < group.args.size(); ++i)
        text += (i ? ", " : "") + group.args[i];
    return text + ") at line " + std::to_string(group.line);
}

enum class Kind { word, string, open_paren, close_paren, open_brace, close_brace, colon, semicolon, comma, end };

struct Token {
    Kind kind = Kind::end;
    std::string text;
    int line = 0;
};

std::string spell(const Token& token)
{
    switch (token.kind) {
    case Kind::word:
        return in_quotes(token.text);
    case Kind::string:
        return in_quotes("\"" + token.text + "\"");
    case Kind::open_paren:
        return "'('";
    case Kind::close_paren:
        return "')'";
    case Kind::open_brace:
        return "'{'";
    case Kind::close_brace:
        return "'}'";
    case Kind::colon:
        return "':'";
    case Kind::semicolon:
        return "';'";
    case Kind::comma:
        return "','";
    case Kind::end:
        break;
    }
    return "the end of the file";
}

bool is_delimiter(char c)
{
    switch (c) {
    case ' ':
    case '\t':
    case '\r':
    case '\n':
    case '\f':
    case '\v':
    case '(':
    case ')':
    case '{':
    case '}':
    case ':':
    case ';':
    case ',':
    case '"':
    case '\\':
        return true;
    default:
        return false;
    }
}

class Lexer {
public:
    Lexer(const std::string& text, const std::string& file)
        : position_(text.data()), end_(text.data() + text.size()), file_(file)
    {
        if (text.compare(0, 3, "\xEF\xBB\xBF") == 0)
            position_ += 3;
    }

    const Token& peek()
    {
        if (!peeked_) {
            scan(lookahead_);
            peeked_ = true;
        }
        return lookahead_;
    }

    void next(Token& token)
    {
        if (peeked_) {
            std::swap(token, lookahead_);
            peeked_ = false;
        } else {
            scan(token);
        }
    }

    [[noreturn]] void fail(const char* id, int line, const std::string& what) const
    {
        throw CharError(id, at(file_, line) + what);
    }

private:
    void skip_blanks();
    void scan(Token& token);
    void scan_string(Token& token);

    // a backslash before the end of the line joins it to the next one
    bool continuation(const char* from, const char** after) const
    {
        const char* cursor = from + 1;
        while (cursor < end_ && (*cursor == ' ' || *cursor == '\t' || *cursor == '\r'))
            ++cursor;
        if (cursor < end_ && *cursor == '\n') {
            *after = cursor + 1;
            return true;
        }
        return false;
    }

    const char* position_;
    const char* end_;
    const std::string& file_;
    int line_ = 1;
    Token lookahead_;
    bool peeked_ = false;
};

void Lexer::skip_blanks()
{
    while (position_ < end_) {
        const char c = *position_;
        if (c == '\n') {
            ++line_;
            ++position_;
        } else if (c == ' ' || c == '\t' || c == '\r' || c == '\f' || c == '\v') {
            ++position_;
        } else if (c == '\\') {
            const char* after = nullptr;
            if (!continuation(position_, &after))
                fail(error_id::garbled_statement, line_, "stray backslash");
            position_ = after;
            ++line_;
        } else if (c == '/' && position_ + 1 < end_ && position_[1] == '*') {
            const int first = line_;
            position_ += 2;
            while (true) {
                if (position_ + 1 >= end_)
                    fail(error_id::unterminated_comment, first, "comment '/*' is never closed");
                if (*position_ == '*' && position_[1] == '/')
                    break;
                if (*position_ == '\n')
                    ++line_;
                ++position_;
            }
            position_ += 2;
        } else {
            return;
        }
    }
}

void Lexer::scan(Token& token)
{
    skip_blanks();
    token.line = line_;
    token.text.clear();
    if (position_ >= end_) {
        token.kind = Kind::end;
        return;
    }

    const char c = *position_;
    switch (c) {
    case '(':
        token.kind = Kind::open_paren;
        break;
    case ')':
        token.kind = Kind::close_paren;
        break;
    case '{':
        token.kind = Kind::open_brace;
        break;
    case '}':
        token.kind = Kind::close_brace;
        break;
    case ':':
        token.kind = Kind::colon;
        break;
    case ';':
        token.kind = Kind::semicolon;
        break;
    case ',':
        token.kind = Kind::comma;
        break;
    case '"':
        scan_string(token);
        return;
    // a bus range such as din0[31:0] keeps its colon
    default: {
        const char* first = position_;
        int brackets = 0;
        while (position_ < end_) {
            const char here = *position_;
            if (here == '[')
                ++brackets;
            else if (here == ']' && brackets > 0)
                --brackets;
            else if (is_delimiter(here) && !(here == ':' && brackets > 0))
                break;
            else if (here == '/' && position_ + 1 < end_ && position_[1] == '*')
                break;
            ++position_;
        }
        token.kind = Kind::word;
        token.text.assign(first, position_);
        return;
    }
    }
    ++position_;
}

// a string ends on its own line unless a backslash continues it
void Lexer::scan_string(Token& token)
{
    token.kind = Kind::string;
    const int first = line_;
    ++position_;

    while (true) {
        const char* run = position_;
        while (position_ < end_ && *position_ != '"' && *position_ != '\\' && *position_ != '\n')
            ++position_;
        token.text.append(run, position_);

        if (position_ >= end_ || *position_ == '\n')
            fail(error_id::unterminated_string, first, "string " + in_quotes("\"" + token.text) + " is never closed");
        if (*position_ == '"') {
            ++position_;
            return;
        }

        const char* after = nullptr;
        if (continuation(position_, &after)) {
            position_ = after;
            ++line_;
            continue;
        }
        token.text += *position_++;
        if (position_ < end_ && *position_ != '\n')
            token.text += *position_++;
    }
}

class Parser {
public:
    Parser(const std::string& text, const std::string& file) : lexer_(text, file) {}

    Group read();

private:
    void statement(Group& parent);
    void body(Group& group);
    std::vector<std::string> arguments(const std::string& name);
    void finish(const std::string& what, int line);

    [[noreturn]] void garbled(int line, const std::string& what) const
    {
        lexer_.fail(error_id::garbled_statement, line, what);
    }

    Lexer lexer_;
    Token token_;
};

Group Parser::read()
{
    Group top;
    lexer_.next(token_);
    if (token_.kind == Kind::end)
        garbled(token_.line, "no group in the file");
    if (token_.kind == Kind::close_brace)
        lexer_.fail(error_id::unbalanced_brace, token_.line, "'}' closes no group");
    if (token_.kind != Kind::word)
        garbled(token_.line, "expected a group, found " + spell(token_));

    statement(top);
    if (top.groups.empty())
        garbled(top.attributes.front().line, "expected a group, found attribute " +
                                                 in_quotes(top.attributes.front().name));

    while (true) {
        lexer_.next(token_);
        if (token_.kind == Kind::semicolon)
            continue;
        if (token_.kind == Kind::end)
            break;
        if (token_.kind == Kind::close_brace)
            lexer_.fail(error_id::unbalanced_brace, token_.line, "'}' closes no group");
        garbled(token_.line, spell(token_) + " after the end of group " + in_quotes(top.groups.front().type));
    }
    return std::move(top.groups.front());
}

// token_ holds the name of the attribute or group
void Parser::statement(Group& parent)
{
    std::string name = std::move(token_.text);
    const int line = token_.line;

    lexer_.next(token_);
    if (token_.kind == Kind::colon) {
        lexer_.next(token_);
        if (token_.kind != Kind::word && token_.kind != Kind::string)
            garbled(token_.line, "attribute " + in_quotes(name) + " has no value before " + spell(token_));
        Attribute attribute;
        attribute.name = std::move(name);
        attribute.values.push_back(std::move(token_.text));
        attribute.line = line;
        finish("attribute " + in_quotes(attribute.name), token_.line);
        parent.attributes.push_back(std::move(attribute));
        return;
    }

    if (token_.kind != Kind::open_paren)
        garbled(token_.line, "expected ':' or '(' after " + in_quotes(name) + ", found " + spell(token_));

    std::vector<std::string> args = arguments(name);
    const int close_line = token_.line;
    if (lexer_.peek().kind == Kind::open_brace) {
        lexer_.next(token_);
        Group group;
        group.type = std::move(name);
        group.args = std::move(args);
        group.line = line;
        body(group);
        parent.groups.push_back(std::move(group));
        return;
    }

    Attribute attribute;
    attribute.name = std::move(name);
    attribute.values = std::move(args);
    attribute.complex = true;
    attribute.line = line;
    finish("attribute " + in_quotes(attribute.name), close_line);
    parent.attributes.push_back(std::move(attribute));
}

// values and names separated by commas, up to and including ')'
std::vector<std::string> Parser::arguments(const std::string& name)
{
    std::vector<std::string> args;
    lexer_.next(token_);
    if (token_.kind == Kind::close_paren)
        return args;

    while (true) {
        if (token_.kind != Kind::word && token_.kind != Kind::string)
            garbled(token_.line, "expected an argument of " + in_quotes(name) + ", found " + spell(token_));
        args.push_back(std::move(token_.text));

        lexer_.next(token_);
        if (token_.kind == Kind::close_paren)
            return args;
        if (token_.kind != Kind::comma)
            garbled(token_.line, "expected ',' or ')' in the arguments of " + in_quotes(name) + ", found " +
                                     spell(token_));
        lexer_.next(token_);
    }
}

// the ';' may be left out at the end of a line, as some writers do
void Parser::finish(const std::string& what, int line)
{
    const Token& following = lexer_.peek();
    if (following.kind == Kind::semicolon) {
        lexer_.next(token_);
        return;
    }
    if (following.kind == Kind::close_brace || following.kind == Kind::end || following.line > line)
        return;
    garbled(following.line, spell(following) + " after " + what);
}

void Parser::body(Group& group)
{
    while (true) {
        lexer_.next(token_);
        switch (token_.kind) {
        case Kind::close_brace:
            return;
        case Kind::semicolon:
            break;
        case Kind::word:
            statement(group);
            break;
        case Kind::end:
            lexer_.fail(error_id::unbalanced_brace, group.line,
                        "group " + in_quotes(group.type) + " is never closed with '}'");
        default:
            garbled(token_.line, "expected an attribute or a group, found " + spell(token_));
        }
    }
}

}  // namespace

const Attribute* Group::attribute(const std::string& name) const
{
    for (const Attribute& candidate : attributes)
        if (candidate.name == name)
            return &candidate;
    return nullptr;
}

std::string Group::value(const std::string& name) const
{
    for (const Attribute& candidate : attributes)
        if (candidate.name == name && !candidate.complex)
            return candidate.values.front();
    throw CharError(error_id::missing_attribute, describe(*this) + " has no attribute " + in_quotes(name));
}

const Group* Group::group(const std::string& kind, const std::string& arg) const
{
    for (const Group& candidate : groups)
        if (candidate.type == kind && (arg.empty() || (!candidate.args.empty() && candidate.args.front() == arg)))
            return &candidate;
    return nullptr;
}

std::vector<const Group*> Group::groups_of(const std::string& kind) const
{
    std::vector<const Group*> found;
    for (const Group& candidate : groups)
        if (candidate.type == kind)
            found.push_back(&candidate);
    return found;
}

Group read_string(const std::string& text, const std::string& file)
{
    return Parser(text, file).read();
}

Group read_file(const std::string& path)
{
    std::error_code error;
    std::ifstream stream(path, std::ios::binary);
    if (!std::filesystem::is_regular_file(path, error) || !stream)
        throw CharError(error_id::missing_file, path + ": cannot open " + in_quotes(path));

    std::string text;
    stream.seekg(0, std::ios::end);
    text.resize(static_cast<std::size_t>(stream.tellg()));
    stream.seekg(0, std::ios::beg);
    stream.read(text.data(), static_cast<std::streamsize>(text.size()));
    if (!stream)
        throw CharError(error_id::missing_file, path + ": cannot read " + in_quotes(path));
    return read_string(text, path);
}

std::vector<double> numbers(const std::string& list)
{
    std::vector<double> found;
    std::size_t first = 0;

    while (true) {
        std::size_t last = list.find(',', first);
        if (last == std::string::npos)
            last = list.size();

        std::size_t start = first;
        std::size_t stop = last;
        while (start < stop && (list[start] == ' ' || list[start] == '\t'))
            ++start;
        while (stop > start && (list[stop - 1] == ' ' || list[stop - 1] == '\t'))
            --stop;
        if (start == stop)
            throw CharError(error_id::garbled_number, "empty entry " + std::to_string(found.size() + 1) +
                                                          " in number list " + in_quotes(list));

        // from_chars rejects a leading '+', which Liberty writers do use
        const char* begin = list.data() + start;
        if (*begin == '+' && stop - start > 1)
            ++begin;
        double value = 0.0;
        const auto [end, status] = std::from_chars(begin, list.data() + stop, value);
        if (status != std::errc() || end != list.data() + stop)
            throw CharError(error_id::garbled_number, "entry " + in_quotes(list.substr(start, stop - start)) +
                                                          " in number list " + in_quotes(list) + " is not a number");
        found.push_back(value);

        if (last == list.size())
            return found;
        first = last + 1;
    }
}

std::vector<std::vector<double>> table_values(const Group& table)
{
    const Attribute* values = table.attribute("values");
    if (!values || !values->complex || values->values.empty())
        throw CharError(error_id::bad_table, describe(table) + " has no values(...)");

    std::vector<std::vector<double>> rows;
    for (const std::string& row : values->values) {
        try {
            rows.push_back(numbers(row));
        } catch (const CharError& error) {
            throw CharError(error.id(), "values of " + describe(table) + ": " +
                                            std::string(error.what()).substr(error.id().size() + 1));
        }
        if (rows.back().size() != rows.front().size())
            throw CharError(error_id::bad_table, "values of " + describe(table) + " are ragged: row " +
                                                     std::to_string(rows.size()) + " has " +
                                                     std::to_string(rows.back().size()) + " entries, row 1 has " +
                                                     std::to_string(rows.front().size()));
    }
    return rows;
}

}  // namespace liberty
