#include "liberty/reader.h"

#include <cerrno>
#include <cstring>

#include "liberty/parse_context.h"
#include "liberty/parser.hpp"
#include "liberty/lexer.hpp"

namespace liberty {

namespace {

// frees the scanner and file on every exit, exceptions included
struct Scanner {
    yyscan_t scanner = nullptr;
    detail::Context& ctx;
    YY_BUFFER_STATE buffer = nullptr;

    explicit Scanner(detail::Context& context) : ctx(context) { liberty_yylex_init_extra(&ctx, &scanner); }
    ~Scanner() {
        if (buffer) liberty_yy_delete_buffer(buffer, scanner);
        liberty_yylex_destroy(scanner);
        if (ctx.input) gzclose(ctx.input);
    }
};

Group run(Scanner& scanner, detail::Context& ctx) {
    detail::Parser parser(scanner.scanner, ctx);
    if (parser.parse() != 0) ctx.fail(ctx.token_line, "syntax error");
    return std::move(ctx.root);
}

}  // namespace

Group parse_file(const std::string& path) {
    detail::Context ctx;
    ctx.file = std::make_shared<const std::string>(path);

    Scanner scanner(ctx);
    errno = 0;
    ctx.input = gzopen(path.c_str(), "rb");
    if (!ctx.input)
        ctx.fail(0, std::string("cannot open file: ") + (errno ? std::strerror(errno) : "out of memory"));
    return run(scanner, ctx);
}

Group parse_string(const std::string& text, const std::string& name) {
    detail::Context ctx;
    ctx.file = std::make_shared<const std::string>(name);

    Scanner scanner(ctx);
    scanner.buffer = liberty_yy_scan_bytes(text.data(), static_cast<int>(text.size()), scanner.scanner);
    return run(scanner, ctx);
}

}  // namespace liberty
