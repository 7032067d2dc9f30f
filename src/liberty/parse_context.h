#pragma once

#include <memory>
#include <string>
#include <vector>

#include "liberty/tree.h"

namespace liberty::detail {

// State shared by the scanner and the grammar while one file is read.
struct Context {
    std::shared_ptr<const std::string> file;
    int line = 1;
    int comment_line = 0;
    int token_line = 0;     // line of the latest token (the parser's lookahead)
    int previous_line = 0;  // line of the token before it
    long tokens = 0;
    std::string last_keyword;
    bool top_closed = false;

    Node root;
    std::vector<Node*> open;

    [[noreturn]] void fail(int at_line, const std::string& reason) const {
        throw ParseError(*file, at_line, reason);
    }

    void note_token(int at_line) {
        previous_line = token_line;
        token_line = at_line;
        ++tokens;
    }

    void open_group(Node&& head) {
        head.kind = Kind::group;
        head.file = file;
        if (open.empty()) {
            root = std::move(head);
            open.push_back(&root);
        } else {
            Node& parent = *open.back();
            parent.children.push_back(std::move(head));
            open.push_back(&parent.children.back());
        }
    }

    void close_group() {
        open.pop_back();
        if (open.empty()) top_closed = true;
    }

    void add(Node&& statement) { open.back()->children.push_back(std::move(statement)); }
};

}  // namespace liberty::detail
