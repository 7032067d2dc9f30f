#include "liberty/tree.h"

#include <charconv>
#include <cmath>

namespace liberty {

ParseError::ParseError(const std::string& file, int line, const std::string& reason)
    : std::runtime_error(file + ":" + std::to_string(line) + ": " + reason),
      file_(file), line_(line), reason_(reason) {}

bool Value::operator==(const Value& other) const {
    return quoted == other.quoted && text == other.text;
}

const std::string& Node::name() const {
    static const std::string none;
    return values.empty() ? none : values.front().text;
}

const std::string& Node::file_name() const {
    static const std::string unknown = "<unknown>";
    return file ? *file : unknown;
}

void Node::fail(int at_line, const std::string& reason) const {
    throw ParseError(file_name(), at_line, reason);
}

std::vector<const Node*> Node::groups(const std::string& type) const {
    std::vector<const Node*> found;
    for (const Node& child : children)
        if (child.is_group(type)) found.push_back(&child);
    return found;
}

const Node* Node::find_group(const std::string& type, const std::string& group_name) const {
    for (const Node& child : children) {
        if (!child.is_group(type)) continue;
        for (const Value& value : child.values)
            if (value.text == group_name) return &child;
    }
    return nullptr;
}

Node* Node::find_group(const std::string& type, const std::string& group_name) {
    return const_cast<Node*>(static_cast<const Node*>(this)->find_group(type, group_name));
}

const Node* Node::find_attribute(Kind attribute_kind, const std::string& attribute) const {
    for (const Node& child : children)
        if (child.kind == attribute_kind && child.keyword == attribute) return &child;
    return nullptr;
}

const Value* Node::simple_value(const std::string& attribute) const {
    const Node* found = find_attribute(Kind::simple, attribute);
    return found && !found->values.empty() ? &found->values.front() : nullptr;
}

const std::vector<Value>* Node::complex_values(const std::string& attribute) const {
    const Node* found = find_attribute(Kind::complex, attribute);
    return found ? &found->values : nullptr;
}

bool Node::operator==(const Node& other) const {
    return kind == other.kind && keyword == other.keyword && values == other.values &&
           children == other.children;
}

Node make_group(const std::string& type, std::vector<Value> names) {
    Node group;
    group.kind = Kind::group;
    group.keyword = type;
    group.values = std::move(names);
    return group;
}

Node make_simple(const std::string& keyword, Value value) {
    Node attribute;
    attribute.kind = Kind::simple;
    attribute.keyword = keyword;
    attribute.values.push_back(std::move(value));
    return attribute;
}

Node make_complex(const std::string& keyword, std::vector<Value> values) {
    Node attribute;
    attribute.kind = keyword == "define" ? Kind::define : Kind::complex;
    attribute.keyword = keyword;
    attribute.values = std::move(values);
    return attribute;
}

namespace {

std::string describe(const Node& node) {
    std::string text = node.keyword;
    if (node.is_group()) {
        text += " (";
        for (size_t i = 0; i < node.values.size(); ++i)
            text += (i ? ", " : "") + node.values[i].text;
        text += ")";
    }
    return text;
}

}  // namespace

std::string first_difference(const Node& a, const Node& b) {
    std::string here = describe(a);
    if (a.kind != b.kind || a.keyword != b.keyword) return here + " vs " + describe(b);
    if (a.values != b.values) {
        for (size_t i = 0; i < std::min(a.values.size(), b.values.size()); ++i)
            if (a.values[i] != b.values[i])
                return here + ": value " + std::to_string(i) + " '" + a.values[i].text + "' vs '" +
                       b.values[i].text + "'";
        return here + ": " + std::to_string(a.values.size()) + " values vs " +
               std::to_string(b.values.size());
    }
    size_t common = std::min(a.children.size(), b.children.size());
    for (size_t i = 0; i < common; ++i) {
        std::string inner = first_difference(a.children[i], b.children[i]);
        if (!inner.empty()) return here + " / " + inner;
    }
    if (a.children.size() != b.children.size())
        return here + ": " + std::to_string(a.children.size()) + " statements vs " +
               std::to_string(b.children.size());
    return "";
}

bool parse_number(const std::string& text, double& number) {
    const char* begin = text.data();
    const char* end = begin + text.size();
    while (begin < end && (*begin == ' ' || *begin == '\t')) ++begin;
    while (end > begin && (end[-1] == ' ' || end[-1] == '\t')) --end;
    if (begin == end) return false;

    // from_chars takes no '+' and reads "inf" and "nan", which Liberty has not
    if (*begin == '+') ++begin;
    for (const char* p = begin; p < end; ++p)
        if (!((*p >= '0' && *p <= '9') || *p == '.' || *p == '-' || *p == '+' || *p == 'e' ||
              *p == 'E'))
            return false;
    auto result = std::from_chars(begin, end, number);
    return result.ec == std::errc() && result.ptr == end;
}

namespace {

// a number of the right form whose value a double cannot hold
bool out_of_range(const std::string& text) {
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return false;
    size_t last = text.find_last_not_of(" \t");
    const char* begin = text.data() + first;
    const char* end = text.data() + last + 1;
    if (*begin == '+') ++begin;
    double number = 0;
    auto result = std::from_chars(begin, end, number);
    return result.ec == std::errc::result_out_of_range && result.ptr == end;
}

std::string not_a_number(const std::string& text) {
    return "'" + text + (out_of_range(text) ? "' is outside the range of a double" : "' is not a number");
}

}  // namespace

double to_number(const std::string& text) {
    double number = 0;
    if (!parse_number(text, number)) throw std::invalid_argument(not_a_number(text));
    return number;
}

std::vector<double> split_numbers(const std::string& text) {
    std::vector<double> numbers;
    size_t start = 0;
    while (true) {
        size_t comma = text.find(',', start);
        std::string entry = text.substr(start, comma == std::string::npos ? std::string::npos
                                                                          : comma - start);
        double number = 0;
        if (!parse_number(entry, number)) {
            size_t first = entry.find_first_not_of(" \t");
            if (first == std::string::npos)
                throw std::invalid_argument("entry " + std::to_string(numbers.size() + 1) + " is empty");
            entry = entry.substr(first, entry.find_last_not_of(" \t") + 1 - first);
            throw std::invalid_argument(not_a_number(entry));
        }
        numbers.push_back(number);
        if (comma == std::string::npos) break;
        start = comma + 1;
    }
    return numbers;
}

std::string format_number(double number) {
    if (!std::isfinite(number)) throw std::invalid_argument("cannot write a non-finite number");
    char buffer[64];
    auto result = std::to_chars(buffer, buffer + sizeof buffer, number);
    return std::string(buffer, result.ptr);
}

}  // namespace liberty
