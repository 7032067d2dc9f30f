#pragma once

#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

namespace liberty {

// An error in or about an input file. what() is "FILE:LINE: reason".
class ParseError : public std::runtime_error {
public:
    ParseError(const std::string& file, int line, const std::string& reason);

    const std::string& file() const { return file_; }
    int line() const { return line_; }
    const std::string& reason() const { return reason_; }

private:
    std::string file_;
    int line_;
    std::string reason_;
};

enum class Kind { group, simple, complex, define };

// One value as written: the token text without its quotes.
// Escapes inside a quoted string are kept as written; a backslash line
// continuation inside it is removed.
struct Value {
    std::string text;
    bool quoted = false;
    int line = 0;

    Value() = default;
    Value(std::string text_, bool quoted_, int line_ = 0)
        : text(std::move(text_)), quoted(quoted_), line(line_) {}

    // compares text and quoting, not the line
    bool operator==(const Value& other) const;
    bool operator!=(const Value& other) const { return !(*this == other); }
};

// Every statement of a Liberty file is a Node. For a group, keyword is the
// group type ("cell"), values are its names and children its statements in
// file order. For an attribute, keyword is the attribute name and values its
// value (one for a simple attribute). A define statement has keyword "define".
struct Node {
    Kind kind = Kind::group;
    std::string keyword;
    std::vector<Value> values;
    std::vector<Node> children;
    int line = 0;
    std::shared_ptr<const std::string> file;  // set on groups

    bool is_group() const { return kind == Kind::group; }
    bool is_group(const std::string& type) const { return kind == Kind::group && keyword == type; }

    // first name of a group, or "" when it has none
    const std::string& name() const;

    const std::string& file_name() const;
    [[noreturn]] void fail(int at_line, const std::string& reason) const;

    // child groups of a type, and the one whose names include name
    std::vector<const Node*> groups(const std::string& type) const;
    const Node* find_group(const std::string& type, const std::string& name) const;
    Node* find_group(const std::string& type, const std::string& name);

    // first child attribute of a kind with this keyword, or nullptr
    const Node* find_attribute(Kind attribute_kind, const std::string& keyword) const;
    const Value* simple_value(const std::string& keyword) const;
    const std::vector<Value>* complex_values(const std::string& keyword) const;

    // compares kind, keyword, values and children in order, not lines or files
    bool operator==(const Node& other) const;
    bool operator!=(const Node& other) const { return !(*this == other); }
};

using Group = Node;

Node make_group(const std::string& type, std::vector<Value> names);
Node make_simple(const std::string& keyword, Value value);
Node make_complex(const std::string& keyword, std::vector<Value> values);

// path to the first statement where two trees differ, "" when equal
std::string first_difference(const Node& a, const Node& b);

// strict number: the whole text (spaces around it allowed) must be one number
bool parse_number(const std::string& text, double& number);
double to_number(const std::string& text);  // throws std::invalid_argument

// "0.01, 0.02" to {0.01, 0.02}; throws std::invalid_argument on a bad entry
std::vector<double> split_numbers(const std::string& text);

// shortest text that parses back to the same double
std::string format_number(double number);

}  // namespace liberty
