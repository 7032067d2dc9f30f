#include "characterize/race.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace otsh {

namespace {

bool is_pin_name(const std::string& text) {
    if (text.empty() || !(std::isalpha((unsigned char)text[0]) || text[0] == '_')) return false;
    for (char c : text)
        if (!std::isalnum((unsigned char)c) && c != '_') return false;
    return true;
}

// "CLK" or "!CLK"; returns the pin and whether it is inverted
std::pair<std::string, bool> single_pin(const std::string& cell, const std::string& what,
                                        const std::string& expression) {
    std::string text;
    for (char c : expression)
        if (!std::isspace((unsigned char)c)) text += c;
    bool inverted = !text.empty() && text[0] == '!';
    std::string pin = inverted ? text.substr(1) : text;
    if (!is_pin_name(pin))
        throw std::runtime_error(cell + ": no race rule yet for " + what + " \"" + expression + "\"");
    return {pin, inverted};
}

}  // namespace

std::vector<std::string> expression_pins(const CellConfig& cell, const std::string& expression) {
    std::vector<std::string> pins;
    for (size_t k = 0; k < expression.size();) {
        unsigned char c = (unsigned char)expression[k];
        if (!(std::isalpha(c) || c == '_')) {
            ++k;
            continue;
        }
        size_t end = k;
        while (end < expression.size() && (std::isalnum((unsigned char)expression[end]) || expression[end] == '_')) ++end;
        std::string name = expression.substr(k, end - k);
        k = end;
        if (name == cell.iq || name == cell.iqn) continue;
        if (std::find(pins.begin(), pins.end(), name) == pins.end()) pins.push_back(name);
    }
    return pins;
}

std::map<std::string, bool> side_levels(const CellConfig& cell) {
    std::map<std::string, bool> levels;
    for (const auto& [what, expression] : {std::pair<std::string, std::string>{"clear", cell.clear},
                                           std::pair<std::string, std::string>{"preset", cell.preset}}) {
        if (expression.empty()) continue;
        auto [pin, inverted] = single_pin(cell.name, what, expression);
        if (levels.count(pin)) throw std::runtime_error(cell.name + ": " + pin + " is both the clear and the preset");
        levels[pin] = inverted;
    }
    return levels;
}

std::string edge_name(Edge edge) { return edge == Edge::rise ? "rise" : "fall"; }

Edge opposite(Edge edge) { return edge == Edge::rise ? Edge::fall : Edge::rise; }

Bound bound_of(Outcome outcome, Side side) {
    switch (outcome) {
        case Outcome::flop_switches:
            return Bound::pushout;
        case Outcome::latch_switches:
            return side == Side::setup ? Bound::pushout : Bound::excursion;
        case Outcome::output_holds:
            return Bound::excursion;
    }
    throw std::logic_error("unknown outcome");
}

std::string side_name(Side side) { return side == Side::setup ? "setup" : "hold"; }

std::string bound_name(Bound bound) { return bound == Bound::pushout ? "push-out" : "excursion"; }

std::string Race::label() const {
    std::string text = cell + "/" + pin + "/" + edge_name(data_edge);
    if (!when.empty()) text += "/" + when;
    return text;
}

std::vector<Race> races_of(const CellConfig& cell) {
    if (cell.storage != "ff" && cell.storage != "latch")
        throw std::runtime_error(cell.name + ": storage \"" + cell.storage + "\" is neither ff nor latch");

    // storing edge: an ff stores on its clocked_on edge, a latch when its enable goes false
    auto [clock, inverted] = single_pin(cell.name, cell.storage == "ff" ? "clocked_on" : "enable",
                                        cell.clocked_on);
    Edge clock_edge;
    if (cell.storage == "ff")
        clock_edge = inverted ? Edge::fall : Edge::rise;
    else
        clock_edge = inverted ? Edge::rise : Edge::fall;

    auto [data, data_inverted] = single_pin(cell.name, cell.storage == "ff" ? "next_state" : "data_in",
                                            cell.next_state);
    if (data_inverted)
        throw std::runtime_error(cell.name + ": no race rule yet for next state \"" + cell.next_state + "\"");

    // observed output: the first that follows IQ, else the first that follows IQ_N
    std::string output;
    bool output_inverted = false;
    std::vector<std::string> outputs;
    for (const auto& [pin, function] : cell.functions) {
        outputs.push_back(pin);
        std::string f;
        for (char c : function)
            if (!std::isspace((unsigned char)c)) f += c;
        if (f == cell.iq && (output.empty() || output_inverted)) {
            output = pin;
            output_inverted = false;
        } else if ((f == cell.iqn || f == "!" + cell.iq) && output.empty()) {
            output = pin;
            output_inverted = true;
        }
    }
    if (output.empty()) throw std::runtime_error(cell.name + ": no output follows " + cell.iq);

    std::map<std::string, int> sides;
    for (const auto& [pin, level] : side_levels(cell)) sides[pin] = level ? 1 : 0;

    std::vector<Race> races;
    for (const auto& pin : cell.constrained) {
        if (pin != data)
            throw std::runtime_error(cell.name + ": no race rule yet for constrained pin " + pin +
                                     " of next state \"" + cell.next_state + "\"");
        for (Edge edge : {Edge::rise, Edge::fall}) {
            Race race;
            race.cell = cell.name;
            race.clock = clock;
            race.clock_edge = clock_edge;
            race.pin = pin;
            race.data_edge = edge;
            race.output = output;
            race.outputs = outputs;
            race.side = sides;
            race.outcome = cell.storage == "ff" ? Outcome::flop_switches : Outcome::latch_switches;
            race.stored_old = edge == Edge::rise ? 0 : 1;
            race.stored_new = 1 - race.stored_old;
            race.output_old = output_inverted ? 1 - race.stored_old : race.stored_old;
            race.output_new = 1 - race.output_old;
            for (const auto& [node, state] : cell.state_nodes) {
                if (state == cell.iq)
                    race.state_nodes[node] = race.stored_old;
                else if (state == "!" + cell.iq || state == cell.iqn)
                    race.state_nodes[node] = 1 - race.stored_old;
                else
                    throw std::runtime_error(cell.name + ": state node " + node + " follows \"" + state +
                                             "\", not " + cell.iq + " or !" + cell.iq);
            }
            races.push_back(race);
        }
    }
    return races;
}

}  // namespace otsh
