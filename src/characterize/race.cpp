#include "characterize/race.h"

#include "characterize/function.h"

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
    std::string text = table_label();
    if (!state.empty()) text += "/" + state;
    return text;
}

std::string Race::table_label() const { return cell + "/" + pin + "/" + edge_name(data_edge); }

Sensitization sensitize(const std::string& text, const std::string& pin, const std::string& cell) {
    Function function(text);
    std::string who = (cell.empty() ? "" : cell + ": ") + "function \"" + text + "\"";
    const auto& names = function.names();
    if (std::find(names.begin(), names.end(), pin) == names.end())
        throw std::runtime_error(who + " does not name " + pin);
    std::vector<std::string> others;
    for (const auto& name : names)
        if (name != pin) others.push_back(name);
    if (others.size() > 12) throw std::runtime_error(who + " names more than 13 pins");

    // whether the pin decides the value, at each assignment of the others (bit k is others[k])
    size_t count = size_t(1) << others.size();
    auto assignment = [&](size_t bits) {
        std::map<std::string, bool> values;
        for (size_t k = 0; k < others.size(); ++k) values[others[k]] = (bits >> k) & 1;
        return values;
    };
    std::vector<bool> decides(count);
    for (size_t bits = 0; bits < count; ++bits) {
        auto values = assignment(bits);
        values[pin] = false;
        bool low = function(values);
        values[pin] = true;
        decides[bits] = function(values) != low;
    }
    Sensitization result;
    std::vector<size_t> support_bits;
    for (size_t k = 0; k < others.size(); ++k) {
        bool matters = false;
        for (size_t bits = 0; bits < count && !matters; ++bits) matters = decides[bits] != decides[bits ^ (size_t(1) << k)];
        if (matters) {
            result.support.push_back(others[k]);
            support_bits.push_back(k);
        }
    }
    // each state of the support once, the first name high before low
    size_t states = size_t(1) << support_bits.size();
    for (size_t s = 0; s < states; ++s) {
        size_t bits = 0;
        std::map<std::string, bool> state;
        for (size_t m = 0; m < support_bits.size(); ++m) {
            bool high = !((s >> (support_bits.size() - 1 - m)) & 1);
            state[others[support_bits[m]]] = high;
            if (high) bits |= size_t(1) << support_bits[m];
        }
        if (decides[bits]) result.states.push_back(state);
    }
    if (result.states.empty()) throw std::runtime_error(who + ": " + pin + " never decides its value");
    return result;
}

bool selects_input(const std::string& text, const std::string& pin) {
    Function function(text);
    const auto& names = function.names();
    if (std::find(names.begin(), names.end(), pin) == names.end())
        throw std::runtime_error("function \"" + text + "\" does not name " + pin);
    std::vector<std::string> others;
    for (const auto& name : names)
        if (name != pin) others.push_back(name);
    if (others.size() > 12) throw std::runtime_error("function \"" + text + "\" names more than 13 pins");
    // whether the function with the pin at `level` depends on others[k]
    auto depends = [&](bool level, size_t k) {
        size_t count = size_t(1) << others.size();
        for (size_t bits = 0; bits < count; ++bits) {
            if ((bits >> k) & 1) continue;
            std::map<std::string, bool> values;
            for (size_t m = 0; m < others.size(); ++m) values[others[m]] = (bits >> m) & 1;
            values[pin] = level;
            bool low = function(values);
            values[others[k]] = true;
            if (function(values) != low) return true;
        }
        return false;
    };
    for (size_t a = 0; a < others.size(); ++a)
        for (size_t b = 0; b < others.size(); ++b)
            if (a != b && depends(false, a) && !depends(false, b) && depends(true, b) && !depends(true, a)) return true;
    return false;
}

std::string state_label(const std::vector<std::string>& support, const std::map<std::string, bool>& state) {
    std::string text;
    for (const auto& name : support) {
        auto it = state.find(name);
        if (it == state.end()) throw std::runtime_error("side state names no level for " + name);
        text += (text.empty() ? "" : "_") + name + (it->second ? "1" : "0");
    }
    return text;
}

std::string condition_text(const Sensitization& sensitization, const std::string& iq, const std::string& iq_output) {
    if (sensitization.support.empty()) return "";
    std::string text;
    for (const auto& state : sensitization.states) {
        std::string term;
        for (const auto& name : sensitization.support) {
            std::string written = name == iq ? iq_output : name;
            if (written.empty()) throw std::runtime_error("the condition names " + iq + ", which no output follows");
            term += (term.empty() ? "" : "&") + std::string(state.at(name) ? "" : "!") + written;
        }
        text += (text.empty() ? "" : "|") + term;
    }
    return text;
}

namespace {

// the output that follows IQ and whether it is inverted, and every output pin
struct Observed {
    std::string output, follower;  // observed output; the output that is IQ itself, else ""
    bool inverted = false;
    std::vector<std::string> outputs;
};

Observed observed_output(const CellConfig& cell) {
    Observed seen;
    for (const auto& [pin, function] : cell.functions) {
        seen.outputs.push_back(pin);
        std::string f;
        for (char c : function)
            if (!std::isspace((unsigned char)c)) f += c;
        if (f == cell.iq) {
            if (seen.follower.empty()) seen.follower = pin;
            if (seen.output.empty() || seen.inverted) {
                seen.output = pin;
                seen.inverted = false;
            }
        } else if ((f == cell.iqn || f == "!" + cell.iq) && seen.output.empty()) {
            seen.output = pin;
            seen.inverted = true;
        }
    }
    if (seen.output.empty()) throw std::runtime_error(cell.name + ": no output follows " + cell.iq);
    return seen;
}

// The inputs at the clock edge that stores `stored` before a race whose own levels are `race`
// (the pin at its old level): those levels where the function gives `stored` whatever is
// stored, else those with the fewest names changed, in the order of the function's names.
std::map<std::string, bool> storing_levels(const CellConfig& cell, const Function& function,
                                           const std::map<std::string, bool>& race, bool stored,
                                           const std::string& pin) {
    std::vector<std::string> inputs;
    for (const auto& name : function.names())
        if (name != cell.iq) inputs.push_back(name);
    bool names_iq = inputs.size() != function.names().size();
    auto stores = [&](const std::map<std::string, bool>& levels) {
        for (bool iq : {false, true}) {
            std::map<std::string, bool> values = levels;
            if (names_iq) values[cell.iq] = iq;
            if (function(values) != stored) return false;
            if (!names_iq) break;
        }
        return true;
    };
    size_t n = inputs.size();
    for (size_t changed = 0; changed <= n; ++changed) {
        // every choice of `changed` names, in order: a bit mask walked from the lowest
        std::vector<bool> pick(n, false);
        std::fill(pick.begin(), pick.begin() + changed, true);
        do {
            std::map<std::string, bool> levels;
            for (size_t k = 0; k < n; ++k) levels[inputs[k]] = pick[k] ? !race.at(inputs[k]) : race.at(inputs[k]);
            if (stores(levels)) return levels;
        } while (std::prev_permutation(pick.begin(), pick.end()));
    }
    throw std::runtime_error(cell.name + ": no levels of the inputs store " + std::string(stored ? "1" : "0") +
                             " before the race of " + pin + " whatever is stored");
}

}  // namespace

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

    Function function(cell.next_state);
    const std::vector<std::string>& names = function.names();
    bool names_iq = std::find(names.begin(), names.end(), cell.iq) != names.end();
    if (cell.storage == "latch") {
        auto [data, data_inverted] = single_pin(cell.name, "data_in", cell.next_state);
        if (data_inverted) throw std::runtime_error(cell.name + ": no race rule yet for data_in \"" + cell.next_state + "\"");
    }
    if (std::find(names.begin(), names.end(), cell.iqn) != names.end())
        throw std::runtime_error(cell.name + ": next state \"" + cell.next_state + "\" names " + cell.iqn +
                                 "; write it with !" + cell.iq);

    Observed seen = observed_output(cell);
    std::map<std::string, int> clear_preset;
    for (const auto& [pin, level] : side_levels(cell)) clear_preset[pin] = level ? 1 : 0;

    std::vector<Race> races;
    for (const auto& pin : cell.constrained) {
        if (pin == cell.iq || std::find(names.begin(), names.end(), pin) == names.end())
            throw std::runtime_error(cell.name + ": constrained pin " + pin + " is not named by next state \"" +
                                     cell.next_state + "\"");
        Sensitization sensitization = sensitize(cell.next_state, pin, cell.name);
        bool iq_in_state = std::find(sensitization.support.begin(), sensitization.support.end(), cell.iq) !=
                           sensitization.support.end();
        std::string when = condition_text(sensitization, cell.iq, seen.follower);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            bool old_level = edge == Edge::fall;
            for (const auto& state : sensitization.states) {
                // the function's inputs: the side state, the others at the pin's old level
                std::map<std::string, bool> values;
                for (const auto& name : names)
                    if (name != cell.iq) values[name] = old_level;
                for (const auto& [name, level] : state) values[name] = level;

                // the stored value before the race
                bool stored_old;
                if (iq_in_state) {
                    stored_old = state.at(cell.iq);
                } else if (names_iq) {
                    std::vector<bool> steady;
                    for (bool v : {old_level, !old_level}) {
                        values[pin] = old_level;
                        values[cell.iq] = v;
                        if (function(values) == v) steady.push_back(v);
                    }
                    if (steady.empty())
                        throw std::runtime_error(cell.name + ": next state \"" + cell.next_state + "\" gives " + cell.iq +
                                                 " no steady value before the race of " + pin);
                    stored_old = steady.front();
                } else {
                    values[pin] = old_level;
                    stored_old = function(values);
                }
                values[pin] = old_level;
                std::map<std::string, bool> storing = storing_levels(cell, function, values, stored_old, pin);
                if (names_iq) values[cell.iq] = stored_old;
                values[pin] = !old_level;
                bool stored_new = function(values);

                Race race;
                race.cell = cell.name;
                race.clock = clock;
                race.clock_edge = clock_edge;
                race.pin = pin;
                race.data_edge = edge;
                race.output = seen.output;
                race.outputs = seen.outputs;
                race.side = clear_preset;
                for (const auto& [name, level] : values)
                    if (name != pin && name != cell.iq) race.side[name] = level ? 1 : 0;
                race.when = when;
                race.sdf_cond = when;
                race.state = sensitization.support.empty() ? "" : state_label(sensitization.support, state);
                race.select = cell.storage == "ff" && selects_input(cell.next_state, pin);
                if (cell.storage == "latch")
                    race.outcome = Outcome::latch_switches;
                else
                    race.outcome = stored_new != stored_old ? Outcome::flop_switches : Outcome::output_holds;
                race.stored_old = stored_old ? 1 : 0;
                race.stored_new = stored_new ? 1 : 0;
                race.output_old = seen.inverted ? 1 - race.stored_old : race.stored_old;
                race.output_new = seen.inverted ? 1 - race.stored_new : race.stored_new;
                for (const auto& [name, level] : storing) race.storing[name] = level ? 1 : 0;
                if (cell.storage == "ff")
                    for (const auto& name : names)
                        if (name != cell.iq && selects_input(cell.next_state, name)) race.selects.insert(name);
                races.push_back(race);
            }
        }
    }
    return races;
}

std::vector<std::vector<Race>> races_by_table(const std::vector<Race>& races) {
    std::vector<std::vector<Race>> tables;
    for (const auto& race : races) {
        auto it = std::find_if(tables.begin(), tables.end(),
                               [&](const std::vector<Race>& t) { return t.front().table_label() == race.table_label(); });
        if (it == tables.end()) {
            tables.push_back({race});
            continue;
        }
        const Race& first = it->front();
        for (Side side : {Side::setup, Side::hold})
            if (bound_of(first.outcome, side) != bound_of(race.outcome, side))
                throw std::runtime_error(race.label() + " and " + first.label() + " fill one table, but their " +
                                         side_name(side) + " is bound by " + bound_name(bound_of(race.outcome, side)) +
                                         " and " + bound_name(bound_of(first.outcome, side)));
        if (first.when != race.when)
            throw std::runtime_error(race.label() + " and " + first.label() + " fill one table under different conditions");
        it->push_back(race);
    }
    return tables;
}

std::map<std::string, bool> storing_state(const CellConfig& cell, bool iq_after) {
    Function function(cell.next_state);
    std::vector<std::string> pins = expression_pins(cell, cell.next_state);
    if (pins.empty()) throw std::runtime_error(cell.name + ": next state \"" + cell.next_state + "\" names no pin");
    const std::string& data = pins.front();
    Sensitization sensitization = sensitize(cell.next_state, data, cell.name);
    std::map<std::string, bool> levels;
    for (const auto& pin : pins) levels[pin] = !iq_after;
    for (const auto& [name, level] : sensitization.states.front()) {
        if (name == cell.iq) continue;
        levels[name] = level;
    }
    levels[data] = iq_after;
    // the levels must store iq_after whatever is stored
    for (bool stored : {false, true}) {
        std::map<std::string, bool> values(levels.begin(), levels.end());
        values[cell.iq] = stored;
        if (function(values) != iq_after)
            throw std::runtime_error(cell.name + ": no levels of " + data + "'s side state store " +
                                     std::string(iq_after ? "1" : "0") + " whatever is stored");
    }
    return levels;
}

}  // namespace otsh
