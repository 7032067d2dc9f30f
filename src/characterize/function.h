#pragma once
#include <map>
#include <memory>
#include <string>
#include <vector>

namespace otsh {

// A Liberty function string ("(D&!SCE) | (SCD&SCE)") read into a tree that can be evaluated.
// It takes Liberty's operators: ! before and ' after a term (not), & * and a space between
// terms (and), ^ (exclusive or), | and + (or), parentheses, and the constants 0 and 1.
// Precedence, highest first: not, and, exclusive or, or.
class Function {
public:
    // Throws naming the text and the position when the string is not a function.
    explicit Function(const std::string& text);

    // The names it uses, in order of first use.
    const std::vector<std::string>& names() const { return names_; }

    // Its value; throws when a name it uses has no value.
    bool operator()(const std::map<std::string, bool>& values) const;

    const std::string& text() const { return text_; }

    struct Node;

private:
    std::string text_;
    std::vector<std::string> names_;
    std::shared_ptr<const Node> root_;
};

}  // namespace otsh
