#include "characterize/function.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace otsh {

struct Function::Node {
    enum class Kind { name, constant, negate, conjoin, exclusive, disjoin } kind = Kind::constant;
    std::string name;
    bool value = false;
    std::shared_ptr<const Node> left, right;
};

namespace {

using Node = Function::Node;
using NodePtr = std::shared_ptr<const Node>;

NodePtr make(Node::Kind kind, NodePtr left, NodePtr right = nullptr) {
    auto node = std::make_shared<Node>();
    node->kind = kind;
    node->left = std::move(left);
    node->right = std::move(right);
    return node;
}

class Reader {
public:
    Reader(const std::string& text, std::vector<std::string>& names) : text_(text), names_(names) {}

    NodePtr read() {
        NodePtr node = disjunction();
        skip_space();
        if (at_ < text_.size()) fail("unexpected '" + std::string(1, text_[at_]) + "'");
        return node;
    }

private:
    const std::string& text_;
    std::vector<std::string>& names_;
    size_t at_ = 0;

    [[noreturn]] void fail(const std::string& why) const {
        throw std::runtime_error("function \"" + text_ + "\": " + why + " at character " + std::to_string(at_ + 1));
    }

    void skip_space() {
        while (at_ < text_.size() && std::isspace((unsigned char)text_[at_])) ++at_;
    }

    // the next character that is not a space, or 0 at the end
    char peek() {
        skip_space();
        return at_ < text_.size() ? text_[at_] : 0;
    }

    static bool starts_term(char c) {
        return c == '!' || c == '(' || c == '_' || std::isalnum((unsigned char)c);
    }

    NodePtr disjunction() {
        NodePtr node = exclusive();
        while (peek() == '|' || peek() == '+') {
            ++at_;
            node = make(Node::Kind::disjoin, node, exclusive());
        }
        return node;
    }

    NodePtr exclusive() {
        NodePtr node = conjunction();
        while (peek() == '^') {
            ++at_;
            node = make(Node::Kind::exclusive, node, conjunction());
        }
        return node;
    }

    // a & b, a * b, and a b (a space between two terms)
    NodePtr conjunction() {
        NodePtr node = negation();
        for (;;) {
            char c = peek();
            if (c == '&' || c == '*') {
                ++at_;
            } else if (!starts_term(c)) {
                break;
            }
            node = make(Node::Kind::conjoin, node, negation());
        }
        return node;
    }

    NodePtr negation() {
        if (peek() == '!') {
            ++at_;
            return make(Node::Kind::negate, negation());
        }
        NodePtr node = primary();
        while (at_ < text_.size() && text_[at_] == '\'') {
            ++at_;
            node = make(Node::Kind::negate, node);
        }
        return node;
    }

    NodePtr primary() {
        char c = peek();
        if (c == 0) fail("a term is missing");
        if (c == '(') {
            ++at_;
            NodePtr node = disjunction();
            if (peek() != ')') fail("')' is missing");
            ++at_;
            return node;
        }
        if (c == '0' || c == '1') {
            size_t next = at_ + 1;
            if (next >= text_.size() || !(std::isalnum((unsigned char)text_[next]) || text_[next] == '_')) {
                ++at_;
                auto node = std::make_shared<Node>();
                node->kind = Node::Kind::constant;
                node->value = c == '1';
                return node;
            }
        }
        if (!(std::isalpha((unsigned char)c) || c == '_')) fail("'" + std::string(1, c) + "' does not start a term");
        size_t end = at_;
        while (end < text_.size() && (std::isalnum((unsigned char)text_[end]) || text_[end] == '_')) ++end;
        auto node = std::make_shared<Node>();
        node->kind = Node::Kind::name;
        node->name = text_.substr(at_, end - at_);
        at_ = end;
        if (std::find(names_.begin(), names_.end(), node->name) == names_.end()) names_.push_back(node->name);
        return node;
    }
};

bool evaluate(const Node& node, const std::map<std::string, bool>& values, const std::string& text) {
    switch (node.kind) {
        case Node::Kind::constant:
            return node.value;
        case Node::Kind::name: {
            auto it = values.find(node.name);
            if (it == values.end()) throw std::runtime_error("function \"" + text + "\": " + node.name + " has no value");
            return it->second;
        }
        case Node::Kind::negate:
            return !evaluate(*node.left, values, text);
        case Node::Kind::conjoin:
            return evaluate(*node.left, values, text) && evaluate(*node.right, values, text);
        case Node::Kind::exclusive:
            return evaluate(*node.left, values, text) != evaluate(*node.right, values, text);
        case Node::Kind::disjoin:
            return evaluate(*node.left, values, text) || evaluate(*node.right, values, text);
    }
    throw std::logic_error("unknown node");
}

}  // namespace

Function::Function(const std::string& text) : text_(text) {
    Reader reader(text_, names_);
    root_ = reader.read();
}

bool Function::operator()(const std::map<std::string, bool>& values) const {
    return evaluate(*root_, values, text_);
}

}  // namespace otsh
