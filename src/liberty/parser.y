%require "3.5"
%language "c++"
%define api.namespace {liberty::detail}
%define api.parser.class {Parser}
%define api.value.type variant
%define api.token.constructor
%define api.value.automove
%define api.token.prefix {TOKEN_}
%define parse.error custom
%define parse.lac full
%param {void* scanner} {Context& ctx}

%code requires {
#include <string>
#include <vector>

#include "liberty/tree.h"

namespace liberty::detail {
struct Context;
struct Token {
    std::string text;
    int line = 0;
};
}
}

%code provides {
namespace liberty::detail {
Parser::symbol_type liberty_yylex(void* scanner, Context& ctx);
}
}

%code {
#include "liberty/parse_context.h"

#define yylex liberty_yylex

namespace {

liberty::Node attribute(liberty::Kind kind, liberty::detail::Token&& keyword,
                        std::vector<liberty::Value>&& values) {
    liberty::Node node;
    node.kind = kind;
    node.keyword = std::move(keyword.text);
    node.values = std::move(values);
    node.line = keyword.line;
    return node;
}

}  // namespace
}

%token YYEOF 0 "end of file"
%token LBRACE "'{'" RBRACE "'}'" LPAREN "'('" RPAREN "')'"
%token COLON "':'" SEMICOLON "';'" COMMA "','"
%token <Token> IDENT "identifier" NUMBER "number" WORD "word" STRING "string"
%nterm <liberty::Value> value
%nterm <std::vector<liberty::Value>> values names
%nterm <liberty::Node> simple head

%%

file
    : head "'{'" { ctx.open_group($1); } items "'}'" { ctx.close_group(); } stray_semicolon
    ;

/* A ';' may be left out at the end of a line or before a group's '}', and a
   ';' after a group's '}' is skipped, as OpenSTA reads all three. A missing
   ';' between two statements on one line is an error even though OpenSTA
   reads it, because it usually means that a line was cut or joined. */
items
    : %empty
    | items item
    ;

item
    : simple "';'" { ctx.add($1); }
    | simple { ctx.add_unended($1); }
    | head "';'" { ctx.add($1); }
    | head { ctx.add_unended($1); }
    | head "'{'" { ctx.open_group($1); } items "'}'" { ctx.close_group(); } stray_semicolon
    ;

stray_semicolon
    : %empty
    | "';'"
    ;

simple
    : IDENT "':'" value {
          liberty::detail::Token keyword = $1;
          ctx.last_keyword = keyword.text;
          std::vector<liberty::Value> one;
          one.push_back($3);
          $$ = attribute(liberty::Kind::simple, std::move(keyword), std::move(one));
      }
    ;

head
    : IDENT "'('" names "')'" {
          liberty::detail::Token keyword = $1;
          ctx.last_keyword = keyword.text;
          liberty::Kind kind = keyword.text == "define" ? liberty::Kind::define : liberty::Kind::complex;
          $$ = attribute(kind, std::move(keyword), $3);
      }
    ;

names
    : %empty { }
    | values { $$ = $1; }
    ;

values
    : value { $$.push_back($1); }
    | values "','" value { std::vector<liberty::Value> list = $1; list.push_back($3); $$ = std::move(list); }
    ;

value
    : IDENT { liberty::detail::Token token = $1; $$ = liberty::Value(std::move(token.text), false, token.line); }
    | NUMBER { liberty::detail::Token token = $1; $$ = liberty::Value(std::move(token.text), false, token.line); }
    | WORD { liberty::detail::Token token = $1; $$ = liberty::Value(std::move(token.text), false, token.line); }
    | STRING { liberty::detail::Token token = $1; $$ = liberty::Value(std::move(token.text), true, token.line); }
    ;

%%

namespace liberty::detail {

void Parser::report_syntax_error(const context& syntax) const {
    symbol_kind_type lookahead = syntax.token();

    if (lookahead == symbol_kind::S_YYEOF) {
        if (ctx.tokens <= 1) ctx.fail(ctx.line, "empty file, no library group");
        if (!ctx.open.empty()) {
            const Node& group = *ctx.open.back();
            std::string what = "group " + group.keyword + " (" +
                               (group.values.empty() ? "" : "\"" + group.name() + "\"") + ")";
            ctx.fail(group.line, what + " is not closed: end of file before its '}'");
        }
        ctx.fail(ctx.token_line, "unexpected end of file");
    }
    if (ctx.top_closed) ctx.fail(ctx.token_line, "text after the end of the top group");

    symbol_kind_type expected[8];
    int count = syntax.expected_tokens(expected, 8);
    bool want_semicolon = false, want_brace = false, want_ident = false;
    for (int i = 0; i < count; ++i) {
        want_semicolon |= expected[i] == symbol_kind::S_SEMICOLON;
        want_brace |= expected[i] == symbol_kind::S_LBRACE;
        want_ident |= expected[i] == symbol_kind::S_IDENT;
    }
    if (want_semicolon && !want_ident) {
        if (want_brace)
            ctx.fail(ctx.previous_line, "missing ';' or '{' after " + ctx.last_keyword + "(...)");
        ctx.fail(ctx.previous_line, "missing ';' after attribute " + ctx.last_keyword);
    }

    std::string found = symbol_name(lookahead);
    if (lookahead == symbol_kind::S_IDENT || lookahead == symbol_kind::S_NUMBER ||
        lookahead == symbol_kind::S_WORD || lookahead == symbol_kind::S_STRING)
        found += " '" + syntax.lookahead().value.as<Token>().text + "'";
    std::string wanted;
    for (int i = 0; i < count; ++i)
        wanted += std::string(i == 0 ? "" : i + 1 == count ? " or " : ", ") + symbol_name(expected[i]);
    ctx.fail(ctx.token_line, "unexpected " + found + (count ? ", expected " + wanted : ""));
}

void Parser::error(const std::string& message) {
    ctx.fail(ctx.token_line, message);
}

}  // namespace liberty::detail
