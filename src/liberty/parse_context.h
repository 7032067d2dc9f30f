#pragma once

#include <cerrno>
#include <cstring>
#include <memory>
#include <string>
#include <vector>

#include <zlib.h>

#include "liberty/tree.h"

namespace liberty::detail {

// State shared by the scanner and the grammar while one file is read.
struct Context {
    std::shared_ptr<const std::string> file;
    int line = 1;
    int comment_line = 0;
    int token_line = 0;     // line of the latest token (the parser's lookahead)
    int previous_line = 0;  // line of the token before it
    int token_end_line = 0;     // last line of the latest token (a continued string spans lines)
    int previous_end_line = 0;  // last line of the token before it
    bool token_ends_group = false;  // the latest token is '}' or the end of the file
    long tokens = 0;
    std::string last_keyword;
    bool top_closed = false;

    gzFile input = nullptr;

    Node root;
    std::vector<Node*> open;

    [[noreturn]] void fail(int at_line, const std::string& reason) const {
        throw ParseError(*file, at_line, reason);
    }

    // the scanner's next block of input; 0 at the end of the file
    size_t read(char* buffer, size_t size) {
        int count = gzread(input, buffer, static_cast<unsigned>(size));
        if (count > 0) return static_cast<size_t>(count);
        int code = Z_OK;
        std::string message = gzerror(input, &code);
        if (count == 0 && code == Z_OK) return 0;
        if (code == Z_ERRNO) message = std::strerror(errno);
        // zlib puts the path in front of its own messages
        if (message.rfind(*file + ": ", 0) == 0) message.erase(0, file->size() + 2);
        fail(line, "cannot read input: " + message);
    }

    void note_token(int at_line, bool ends_group = false) {
        previous_line = token_line;
        token_line = at_line;
        previous_end_line = token_end_line;
        token_end_line = line;
        token_ends_group = ends_group;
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

    // a statement without its ';', taken when the next token is on a later
    // line or closes the group
    void add_unended(Node&& statement) {
        if (!token_ends_group && token_line == previous_end_line) {
            if (statement.kind == Kind::simple)
                fail(previous_line, "missing ';' after attribute " + statement.keyword);
            fail(previous_line, "missing ';' or '{' after " + statement.keyword + "(...)");
        }
        add(std::move(statement));
    }
};

}  // namespace liberty::detail
