#include "liberty/writer.h"

#include <cerrno>
#include <cstdio>
#include <cctype>
#include <cstring>
#include <stdexcept>

namespace liberty {

namespace {

bool is_digit(char c) { return c >= '0' && c <= '9'; }

bool is_name_char(char c) { return std::isalnum(static_cast<unsigned char>(c)) || c == '_'; }

// [N] or [N:M], or the same in angle brackets; returns the length or 0
size_t subscript_length(const std::string& text, size_t at) {
    char close = text[at] == '[' ? ']' : text[at] == '<' ? '>' : 0;
    if (!close) return 0;
    size_t i = at + 1;
    for (int part = 0; part < 2; ++part) {
        size_t digits = i;
        while (i < text.size() && is_digit(text[i])) ++i;
        if (i == digits) return 0;
        if (part == 0 && i < text.size() && text[i] == ':') ++i;
        else break;
    }
    return i < text.size() && text[i] == close ? i + 1 - at : 0;
}

// the lexer's NUMBER: [-+]?(D+.?D*|.D+)([eE][-+]?D+)?
bool is_number_token(const std::string& text) {
    size_t i = 0;
    if (i < text.size() && (text[i] == '-' || text[i] == '+')) ++i;
    size_t mantissa = i;
    while (i < text.size() && is_digit(text[i])) ++i;
    bool whole = i > mantissa;
    if (i < text.size() && text[i] == '.') {
        ++i;
        size_t fraction = i;
        while (i < text.size() && is_digit(text[i])) ++i;
        if (!whole && i == fraction) return false;
    } else if (!whole) {
        return false;
    }
    if (i < text.size() && (text[i] == 'e' || text[i] == 'E')) {
        ++i;
        if (i < text.size() && (text[i] == '-' || text[i] == '+')) ++i;
        size_t exponent = i;
        while (i < text.size() && is_digit(text[i])) ++i;
        if (i == exponent) return false;
    }
    return i == text.size();
}

// the lexer's WORD, which includes its IDENT: a name character, then name
// characters, '.', '-', bus subscripts and '/' before a name character
bool is_word_token(const std::string& text) {
    if (text.empty() || !is_name_char(text[0])) return false;
    for (size_t i = 1; i < text.size();) {
        if (is_name_char(text[i]) || text[i] == '.' || text[i] == '-') {
            ++i;
        } else if (text[i] == '/' && i + 1 < text.size() && is_name_char(text[i + 1])) {
            i += 2;
        } else {
            size_t length = subscript_length(text, i);
            if (!length) return false;
            i += length;
        }
    }
    return true;
}

// text that the lexer reads back as one unquoted token of the same text
bool is_bare_word(const std::string& text) { return is_number_token(text) || is_word_token(text); }

// a quoted text must not end the string early or hold a raw line break
bool is_quotable(const std::string& text) {
    for (size_t i = 0; i < text.size(); ++i) {
        if (text[i] == '\n' || text[i] == '"') return false;
        if (text[i] == '\\') {
            if (i + 1 == text.size() || text[i + 1] == '\n' || text[i + 1] == '\r') return false;
            ++i;
        }
    }
    return true;
}

void put_value(std::string& out, const Value& value) {
    if (value.quoted) {
        if (!is_quotable(value.text))
            throw std::invalid_argument("cannot write the string \"" + value.text + "\"");
        out += '"';
        out += value.text;
        out += '"';
    } else {
        if (!is_bare_word(value.text))
            throw std::invalid_argument("cannot write '" + value.text + "' without quotes");
        out += value.text;
    }
}

void put_list(std::string& out, const std::vector<Value>& values) {
    for (size_t i = 0; i < values.size(); ++i) {
        if (i) out += ", ";
        put_value(out, values[i]);
    }
}

void put_node(std::string& out, const Node& node, int depth) {
    std::string indent(4 * depth, ' ');
    switch (node.kind) {
    case Kind::group:
        if (node.keyword == "cell" && depth == 1) out += '\n';
        out += indent + node.keyword + " (";
        put_list(out, node.values);
        out += ") {\n";
        for (const Node& child : node.children) put_node(out, child, depth + 1);
        out += indent + "}\n";
        break;
    case Kind::simple:
        if (node.values.size() != 1)
            throw std::invalid_argument("simple attribute " + node.keyword + " must have one value");
        out += indent + node.keyword + " : ";
        put_value(out, node.values.front());
        out += ";\n";
        break;
    case Kind::complex:
    case Kind::define:
        out += indent + node.keyword + "(";
        if (node.keyword == "values" && node.values.size() > 1) {
            std::string continuation = ", \\\n" + indent + "    ";
            for (size_t i = 0; i < node.values.size(); ++i) {
                if (i) out += continuation;
                put_value(out, node.values[i]);
            }
        } else {
            put_list(out, node.values);
        }
        out += ");\n";
        break;
    }
}

}  // namespace

std::string write(const Group& group) {
    if (!group.is_group()) throw std::invalid_argument("the top statement must be a group");
    std::string out;
    out.reserve(1 << 20);
    put_node(out, group, 0);
    return out;
}

void write_file(const Group& group, const std::string& path) {
    std::string text = write(group);
    std::FILE* file = std::fopen(path.c_str(), "wb");
    if (!file) throw std::runtime_error(path + ": cannot write: " + std::strerror(errno));
    bool written = std::fwrite(text.data(), 1, text.size(), file) == text.size();
    if (std::fclose(file) != 0) written = false;
    if (!written) throw std::runtime_error(path + ": cannot write: " + std::strerror(errno));
}

}  // namespace liberty
