#include "characterize/delay.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterize/subckt.h"

namespace otsh {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

std::string trim(const std::string& text) {
    size_t first = text.find_first_not_of(" \t\r\n");
    if (first == std::string::npos) return "";
    size_t last = text.find_last_not_of(" \t\r\n");
    return text.substr(first, last - first + 1);
}

bool is_pin_name(const std::string& text) {
    if (text.empty() || !(std::isalpha((unsigned char)text[0]) || text[0] == '_')) return false;
    for (char c : text)
        if (!std::isalnum((unsigned char)c) && c != '_') return false;
    return true;
}

bool is_power(const std::string& port) {
    return port == "VPWR" || port == "VPB" || port == "VGND" || port == "VNB";
}

std::string supply_node(const std::string& port) {
    return port == "VPWR" || port == "VPB" ? "vpwr" : "vgnd";
}

// true when the output is IQ, false when it is IQ_N
bool output_follows_iq(const CellConfig& cell, const std::string& function) {
    std::string text = trim(function);
    if (text == cell.iq) return true;
    if (text == cell.iqn || text == "!" + cell.iq) return false;
    throw std::runtime_error(cell.name + ": output function '" + function + "' is neither " + cell.iq +
                             " nor " + cell.iqn);
}

double percent(double value) { return value / 100.0; }

std::string short_number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%g", value);
    return buffer;
}

}  // namespace

std::string spice_number(double value) {
    char buffer[64];
    std::snprintf(buffer, sizeof buffer, "%.9g", value);
    return buffer;
}

std::string read_text_file(const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::pair<std::string, bool> clock_pin(const std::string& expression) {
    std::string text = trim(expression);
    bool active_high = true;
    if (!text.empty() && text[0] == '!') {
        active_high = false;
        text = trim(text.substr(1));
    }
    if (!is_pin_name(text)) throw std::runtime_error("clock expression '" + expression + "' is not one pin");
    return {text, active_high};
}

std::string DelayArc::label() const {
    return input + "/" + output + "/" + edge_name(output_edge) + (state.empty() ? "" : "/" + state);
}

std::vector<DelayArc> clock_arcs(const CellConfig& cell, const std::map<std::string, bool>& side_levels) {
    auto [clock, active_high] = clock_pin(cell.clocked_on);
    if (cell.functions.empty()) throw std::runtime_error(cell.name + ": no output function");

    std::vector<DelayArc> arcs;
    for (const auto& [output, function] : cell.functions) {
        bool follows = output_follows_iq(cell, function);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            DelayArc arc;
            arc.input = clock;
            arc.input_edge = active_high ? Edge::rise : Edge::fall;
            arc.output = output;
            arc.output_edge = edge;
            bool iq_after = (edge == Edge::rise) == follows;
            arc.iq_before = !iq_after;
            // the pins of the next state at levels that store iq_after, from the function
            std::map<std::string, bool> storing = storing_state(cell, iq_after);
            for (const auto& [pin, level] : side_levels)
                if (pin != clock && !storing.count(pin)) arc.holds[pin] = level;
            for (const auto& [pin, level] : storing) arc.holds[pin] = level;
            arc.timing_type = active_high ? "rising_edge" : "falling_edge";
            arc.timing_sense = "non_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<DelayArc> data_arcs(const CellConfig& cell, const std::map<std::string, bool>& side_levels) {
    if (cell.storage != "latch") throw std::runtime_error(cell.name + ": only a latch has a data to output arc");
    auto [enable, active_high] = clock_pin(cell.clocked_on);
    std::string data = trim(cell.next_state);
    if (!is_pin_name(data))
        throw std::runtime_error(cell.name + ": data_in '" + cell.next_state + "' is not one pin");
    if (cell.functions.empty()) throw std::runtime_error(cell.name + ": no output function");

    std::vector<DelayArc> arcs;
    for (const auto& [output, function] : cell.functions) {
        bool follows = output_follows_iq(cell, function);
        for (Edge edge : {Edge::rise, Edge::fall}) {
            DelayArc arc;
            bool iq_after = (edge == Edge::rise) == follows;
            arc.input = data;
            arc.input_edge = iq_after ? Edge::rise : Edge::fall;
            arc.output = output;
            arc.output_edge = edge;
            arc.iq_before = !iq_after;
            for (const auto& [pin, level] : side_levels)
                if (pin != enable && pin != data) arc.holds[pin] = level;
            arc.holds[enable] = active_high;
            arc.timing_type = "combinational";
            arc.timing_sense = follows ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<DelayArc> async_arcs(const CellConfig& cell) {
    std::map<std::string, bool> inactive = side_levels(cell);
    if (inactive.empty()) return {};
    auto [clock, clock_active_high] = clock_pin(cell.clocked_on);
    std::string data = trim(cell.next_state);
    if (!is_pin_name(data))
        throw std::runtime_error(cell.name + ": next_state '" + cell.next_state +
                                 "' is not one pin, so the clear and preset arcs' side states must be given");
    if (cell.functions.empty()) throw std::runtime_error(cell.name + ": no output function");

    std::vector<DelayArc> arcs;
    for (const auto& [kind, expression] : {std::pair<std::string, std::string>{"clear", cell.clear},
                                           std::pair<std::string, std::string>{"preset", cell.preset}}) {
        if (expression.empty()) continue;
        auto [pin, active_high] = clock_pin(expression);
        bool forced = kind == "preset";
        for (const auto& [output, function] : cell.functions) {
            bool follows = output_follows_iq(cell, function);
            DelayArc arc;
            arc.input = pin;
            arc.input_edge = active_high ? Edge::rise : Edge::fall;
            arc.output = output;
            arc.output_edge = forced == follows ? Edge::rise : Edge::fall;
            arc.iq_before = !forced;
            for (const auto& [other, level] : inactive)
                if (other != pin) arc.holds[other] = level;
            arc.holds[clock] = !clock_active_high;
            arc.holds[data] = arc.iq_before;
            arc.timing_type = arc.output_edge == Edge::fall ? "clear" : "preset";
            arc.timing_sense = arc.input_edge == arc.output_edge ? "positive_unate" : "negative_unate";
            arcs.push_back(arc);
        }
    }
    return arcs;
}

std::vector<DelayArc> async_side_states(const CellConfig& cell, const DelayArc& arc) {
    auto [clock, clock_active_high] = clock_pin(cell.clocked_on);
    std::string data = trim(cell.next_state);
    if (!arc.holds.count(clock) || !arc.holds.count(data))
        throw std::runtime_error(cell.name + ": the arc from " + arc.input + " holds no level on " + clock + " or " + data);
    std::vector<DelayArc> states;
    for (bool clock_active : {false, true})
        for (bool data_level : {arc.iq_before, !arc.iq_before}) {
            DelayArc variant = arc;
            variant.holds[clock] = clock_active == clock_active_high;
            variant.holds[data] = data_level;
            variant.state = clock + (variant.holds[clock] ? "1" : "0") + "_" + data + (data_level ? "1" : "0");
            states.push_back(variant);
        }
    return states;
}

std::vector<DelayArc> delay_arcs(const CellConfig& cell) {
    std::map<std::string, bool> inactive = side_levels(cell);
    std::vector<DelayArc> arcs = clock_arcs(cell, inactive);
    for (const auto& arc : async_arcs(cell)) arcs.push_back(arc);
    if (cell.storage == "latch")
        for (const auto& arc : data_arcs(cell, inactive)) arcs.push_back(arc);
    return arcs;
}

CellPorts cell_ports(const CellConfig& cell, const std::string& netlist) {
    CellPorts ports;
    ports.order = cell.ports.empty() ? subckt_ports(netlist, cell.name) : cell.ports;
    for (const auto& port : ports.order) {
        if (is_power(port)) continue;
        if (cell.functions.count(port))
            ports.outputs.push_back(port);
        else
            ports.inputs.push_back(port);
    }
    for (const auto& [output, function] : cell.functions)
        if (std::find(ports.outputs.begin(), ports.outputs.end(), output) == ports.outputs.end())
            throw std::runtime_error(cell.name + ": output " + output + " is not a port of the subcircuit");

    // every pin that the function names must be an input of the subcircuit
    std::vector<std::pair<std::string, std::string>> named = {
        {cell.storage == "ff" ? "clocked_on" : "enable", cell.clocked_on},
        {cell.storage == "ff" ? "next_state" : "data_in", cell.next_state},
        {"clear", cell.clear},
        {"preset", cell.preset}};
    for (const auto& pin : cell.constrained) named.push_back({"constrained", pin});
    for (const auto& [what, expression] : named)
        for (const auto& pin : expression_pins(cell, expression))
            if (std::find(ports.inputs.begin(), ports.inputs.end(), pin) == ports.inputs.end()) {
                std::string list;
                for (const auto& input : ports.inputs) list += (list.empty() ? "" : " ") + input;
                throw std::runtime_error(cell.name + ": " + what + " \"" + expression + "\" names " + pin +
                                         ", which is not an input of the subcircuit in " + netlist + " (inputs " +
                                         list + ")");
            }
    return ports;
}

std::string instance_connections(const CellPorts& ports) {
    std::string text;
    for (const auto& port : ports.order) {
        if (!text.empty()) text += ' ';
        text += is_power(port) ? supply_node(port) : lower(port);
    }
    return text;
}

std::string hold_sources(const CellPorts& ports, const std::map<std::string, bool>& holds,
                         const std::vector<std::string>& driven, double vdd) {
    std::string text;
    for (const auto& [pin, level] : holds)
        if (std::find(ports.inputs.begin(), ports.inputs.end(), pin) == ports.inputs.end())
            throw std::runtime_error("held pin " + pin + " is not an input of the cell");
    for (const auto& pin : ports.inputs) {
        if (std::find(driven.begin(), driven.end(), pin) != driven.end()) continue;
        auto it = holds.find(pin);
        if (it == holds.end()) throw std::runtime_error("input " + pin + " has no side state");
        text += "vhold_" + lower(pin) + " " + lower(pin) + " 0 " + spice_number(it->second ? vdd : 0.0) + "\n";
    }
    return text;
}

std::string state_values(const CellConfig& cell, bool iq, double vdd) {
    if (cell.state_nodes.empty()) throw std::runtime_error(cell.name + ": no state nodes");
    std::string text;
    for (const auto& [node, meaning] : cell.state_nodes) {
        bool level;
        if (meaning == "IQ")
            level = iq;
        else if (meaning == "!IQ" || meaning == "IQ_N")
            level = !iq;
        else
            throw std::runtime_error(cell.name + ": state node " + node + " means '" + meaning + "'");
        if (!text.empty()) text += ' ';
        text += "v(xdut." + node + ")=" + spice_number(level ? vdd : 0.0);
    }
    return text;
}

namespace {

// the storage nodes, and the master latch's too when the clock is held at its active level
std::string initial_state(const CellConfig& cell, const DelayArc& arc, double vdd) {
    std::string text = state_values(cell, arc.iq_before, vdd);
    if (cell.storage != "ff") return text;
    auto [clock, active_high] = clock_pin(cell.clocked_on);
    auto held = arc.holds.find(clock);
    if (held == arc.holds.end() || held->second != active_high) return text;
    if (cell.master_nodes.empty())
        throw std::runtime_error(cell.name + ": " + arc.label() + " holds " + clock +
                                 " active, so the cell's master_nodes must be given");
    for (const auto& [node, meaning] : cell.master_nodes) {
        bool level = meaning == "IQ" ? arc.iq_before : !arc.iq_before;
        text += " v(xdut." + node + ")=" + spice_number(level ? vdd : 0.0);
    }
    return text;
}

}  // namespace

spice::Deck delay_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                       const DelayArc& arc, const std::vector<double>& slews,
                       const std::vector<double>& loads, const Thresholds& thresholds,
                       const DelaySettings& settings) {
    if (slews.empty() || loads.empty()) throw std::runtime_error("delay deck needs slews and loads");
    const Corner& corner = bench.corner;
    double vdd = corner.vdd;
    if (!(vdd > 0)) throw std::runtime_error(corner.name + ": no vdd");
    if (!(thresholds.slew_derate > 0)) throw std::runtime_error("slew_derate_from_library must be positive");

    CellPorts ports = cell_ports(cell, bench.netlist);
    if (std::find(ports.inputs.begin(), ports.inputs.end(), arc.input) == ports.inputs.end())
        throw std::runtime_error(cell.name + ": arc input " + arc.input + " is not an input");
    if (std::find(ports.outputs.begin(), ports.outputs.end(), arc.output) == ports.outputs.end())
        throw std::runtime_error(cell.name + ": arc output " + arc.output + " is not an output");

    bool in_rise = arc.input_edge == Edge::rise;
    bool out_rise = arc.output_edge == Edge::rise;

    // a table slew is the time between the slew thresholds, over slew_derate_from_library
    double in_lower = percent(in_rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
    double in_upper = percent(in_rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
    if (!(in_upper > in_lower)) throw std::runtime_error("slew thresholds out of order");
    std::string ramps, load_text;
    for (double slew : slews) {
        if (!(slew > 0)) throw std::runtime_error("slew " + short_number(slew) + " ns is not positive");
        ramps += (ramps.empty() ? "" : " ") + spice_number(slew * 1e-9 * thresholds.slew_derate / (in_upper - in_lower));
    }
    for (double load : loads) {
        if (!(load > 0)) throw std::runtime_error("load " + short_number(load) + " pF is not positive");
        load_text += (load_text.empty() ? "" : " ") + spice_number(load * 1e-12);
    }

    double out_lower = percent(out_rise ? thresholds.slew_lower_rise : thresholds.slew_lower_fall);
    double out_upper = percent(out_rise ? thresholds.slew_upper_rise : thresholds.slew_upper_fall);
    if (!(out_upper > out_lower)) throw std::runtime_error("slew thresholds out of order");

    std::map<std::string, std::string> fields = {
        {"title", "delay " + cell.name + " " + corner.name + " " + arc.input + " " + edge_name(arc.input_edge) +
                      " to " + arc.output + " " + edge_name(arc.output_edge) +
                      (arc.state.empty() ? "" : " " + arc.state)},
        {"models", bench.models},
        {"section", corner.process},
        {"netlist", bench.netlist},
        {"temp", spice_number(corner.temp)},
        {"vdd", spice_number(vdd)},
        {"holds", hold_sources(ports, arc.holds, {arc.input}, vdd)},
        {"input", lower(arc.input)},
        {"in_from", spice_number(in_rise ? 0.0 : vdd)},
        {"in_to", spice_number(in_rise ? vdd : 0.0)},
        {"connections", instance_connections(ports)},
        {"cell", cell.name},
        {"output", lower(arc.output)},
        {"ic", initial_state(cell, arc, vdd)},
        {"ramps", ramps},
        {"loads", load_text},
        {"start", spice_number(settings.start)},
        {"steps_per_transition", std::to_string(settings.steps_per_transition)},
        {"retries", std::to_string(settings.retries)},
        {"first_window", spice_number(settings.first_window)},
        {"internal_ratio", spice_number(settings.internal_ratio)},
        {"out_from", spice_number(out_rise ? 0.0 : vdd)},
        {"out_to", spice_number(out_rise ? vdd : 0.0)},
        {"settle_band", spice_number(settings.settle_band * vdd)},
        {"in_level", spice_number(percent(in_rise ? thresholds.input_rise : thresholds.input_fall) * vdd)},
        {"in_edge", edge_name(arc.input_edge)},
        {"out_level", spice_number(percent(out_rise ? thresholds.output_rise : thresholds.output_fall) * vdd)},
        {"out_edge", edge_name(arc.output_edge)},
        {"slew_first", spice_number((out_rise ? out_lower : out_upper) * vdd)},
        {"slew_second", spice_number((out_rise ? out_upper : out_lower) * vdd)},
    };
    spice::Deck deck;
    deck.label = cell.name + "/" + corner.name + "/" + arc.label();
    deck.text = spice::render(template_text, fields);
    return deck;
}

DelayTables parse_delay(const spice::RunOutcome& outcome, const std::string& label,
                        const std::vector<double>& slews, const std::vector<double>& loads,
                        const Thresholds& thresholds) {
    if (!outcome.ok) throw std::runtime_error(label + ": run failed: " + outcome.error);
    DelayTables tables;
    for (Table* table : {&tables.delay, &tables.transition}) {
        table->index_1 = slews;
        table->index_2 = loads;
        table->values.assign(slews.size(), std::vector<double>(loads.size(), 0.0));
    }
    for (size_t i = 0; i < slews.size(); ++i)
        for (size_t j = 0; j < loads.size(); ++j) {
            std::string point = std::to_string(i) + "_" + std::to_string(j);
            std::string where = label + " at slew " + short_number(slews[i]) + " ns, load " + short_number(loads[j]) + " pF";
            auto value = [&](const std::string& name) {
                if (!outcome.has(name + "@" + point)) throw std::runtime_error(where + ": no " + name + " line");
                return outcome.get(name + "@" + point);
            };
            double status = value("status");
            if (status != 0)
                throw std::runtime_error(where + ": status " + short_number(status) +
                                         (status == 1 ? " (output did not settle)" : status == 2 ? " (output started at the wrong level)" : ""));
            double delay = value("delay");
            double transition = value("transition");
            if (!(transition > 0)) throw std::runtime_error(where + ": transition " + short_number(transition) + " s");
            tables.delay.values[i][j] = delay * 1e9;
            tables.transition.values[i][j] = transition / thresholds.slew_derate * 1e9;
        }
    return tables;
}

// At each point, the side state with the greatest delay, and that state's transition.
DelayTables slowest_state(const std::vector<DelayTables>& states) {
    if (states.empty()) throw std::runtime_error("no side state to choose from");
    DelayTables out = states.front();
    for (const auto& state : states) {
        if (state.delay.values.size() != out.delay.values.size() || state.delay.index_2 != out.delay.index_2 ||
            state.delay.index_1 != out.delay.index_1 || state.transition.values.size() != out.transition.values.size())
            throw std::runtime_error("side states on different axes");
        for (size_t i = 0; i < out.delay.values.size(); ++i)
            for (size_t j = 0; j < out.delay.values[i].size(); ++j)
                if (state.delay.values.at(i).at(j) > out.delay.values[i][j]) {
                    out.delay.values[i][j] = state.delay.values[i][j];
                    out.transition.values.at(i).at(j) = state.transition.values.at(i).at(j);
                }
    }
    return out;
}

std::string side_state_summary(const std::vector<std::string>& names, const std::vector<DelayTables>& states) {
    if (names.size() != states.size() || states.empty())
        throw std::runtime_error("side state summary: " + std::to_string(names.size()) + " names for " +
                                 std::to_string(states.size()) + " states");
    DelayTables slowest = slowest_state(states);
    std::vector<int> count(states.size(), 0);
    double worst_share = 0, worst_ps = 0;
    int points = 0;
    for (size_t i = 0; i < slowest.delay.values.size(); ++i)
        for (size_t j = 0; j < slowest.delay.values[i].size(); ++j) {
            ++points;
            double top = slowest.delay.values[i][j];
            for (size_t k = 0; k < states.size(); ++k)
                if (states[k].delay.values[i][j] == top) {
                    ++count[k];
                    break;
                }
            double gap = top - states.front().delay.values[i][j];
            if (gap > worst_ps) {
                worst_ps = gap;
                worst_share = gap / top;
            }
        }
    std::string text = "slowest side state";
    bool first = true;
    for (size_t k = 0; k < states.size(); ++k) {
        if (!count[k]) continue;
        text += (first ? " " : ", ") + names[k] + " at " + std::to_string(count[k]) + " of " + std::to_string(points);
        first = false;
    }
    char tail[160];
    std::snprintf(tail, sizeof tail, "; %s is up to %.2f%% (%.2f ps) faster", names.front().c_str(), 100 * worst_share,
                  worst_ps * 1e3);
    return text + tail;
}

namespace {

// the interval [k, k+1] used for x: the end intervals outside the axis
size_t interval(const std::vector<double>& axis, double x) {
    if (axis.size() < 2) return 0;
    if (x <= axis.front()) return 0;
    if (x >= axis.back()) return axis.size() - 2;
    size_t k = std::upper_bound(axis.begin(), axis.end(), x) - axis.begin();
    return k - 1;
}

}  // namespace

double interpolate(const Table& table, double x1, double x2) {
    const auto& a1 = table.index_1;
    const auto& a2 = table.index_2;
    if (a1.empty() || a2.empty() || table.values.size() != a1.size())
        throw std::runtime_error("table axes and values disagree");
    for (const auto& row : table.values)
        if (row.size() != a2.size()) throw std::runtime_error("table row length disagrees with index_2");
    size_t i = interval(a1, x1), j = interval(a2, x2);
    double d1 = a1.size() < 2 ? 0.0 : (x1 - a1[i]) / (a1[i + 1] - a1[i]);
    double d2 = a2.size() < 2 ? 0.0 : (x2 - a2[j]) / (a2[j + 1] - a2[j]);
    size_t i1 = a1.size() < 2 ? i : i + 1, j1 = a2.size() < 2 ? j : j + 1;
    const auto& v = table.values;
    return (1 - d1) * (1 - d2) * v[i][j] + d1 * (1 - d2) * v[i1][j] + (1 - d1) * d2 * v[i][j1] +
           d1 * d2 * v[i1][j1];
}

std::string midpoint_name(Midpoint kind) { return kind == Midpoint::geometric ? "geometric" : "arithmetic"; }

std::vector<double> with_midpoints(const std::vector<double>& axis, Midpoint kind) {
    std::vector<double> out;
    for (size_t k = 0; k < axis.size(); ++k) {
        if (k > 0) {
            double a = axis[k - 1], b = axis[k];
            if (kind == Midpoint::geometric && !(a > 0))
                throw std::runtime_error("geometric midpoint of a non-positive axis value");
            out.push_back(kind == Midpoint::geometric ? std::sqrt(a * b) : (a + b) / 2);
        }
        out.push_back(axis[k]);
    }
    return out;
}

const StudyPoint& StudyTable::worst_percent() const {
    if (points.empty()) throw std::runtime_error(name + ": study has no points");
    return *std::max_element(points.begin(), points.end(), [](const StudyPoint& a, const StudyPoint& b) {
        return std::abs(a.error_percent()) < std::abs(b.error_percent());
    });
}

const StudyPoint& StudyTable::worst_ps() const {
    if (points.empty()) throw std::runtime_error(name + ": study has no points");
    return *std::max_element(points.begin(), points.end(), [](const StudyPoint& a, const StudyPoint& b) {
        return std::abs(a.error_ps()) < std::abs(b.error_ps());
    });
}

StudyTable compare_midpoints(const std::string& name, Midpoint kind, const Table& with_mid) {
    size_t n1 = with_mid.index_1.size(), n2 = with_mid.index_2.size();
    if (n1 < 3 || n2 < 3 || n1 % 2 == 0 || n2 % 2 == 0)
        throw std::runtime_error(name + ": axes with midpoints need an odd length of at least 3");
    Table grid;
    for (size_t i = 0; i < n1; i += 2) grid.index_1.push_back(with_mid.index_1[i]);
    for (size_t j = 0; j < n2; j += 2) grid.index_2.push_back(with_mid.index_2[j]);
    for (size_t i = 0; i < n1; i += 2) {
        grid.values.emplace_back();
        for (size_t j = 0; j < n2; j += 2) grid.values.back().push_back(with_mid.values.at(i).at(j));
    }
    StudyTable study;
    study.name = name;
    study.kind = kind;
    for (size_t i = 0; i < n1; ++i)
        for (size_t j = 0; j < n2; ++j) {
            if (i % 2 == 0 && j % 2 == 0) continue;
            StudyPoint point;
            point.i = i;
            point.j = j;
            point.slew = with_mid.index_1[i];
            point.load = with_mid.index_2[j];
            point.simulated = with_mid.values.at(i).at(j);
            point.interpolated = interpolate(grid, point.slew, point.load);
            study.points.push_back(point);
        }
    return study;
}

AxisProposal propose_axes(const std::vector<StudyTable>& tables, const std::vector<double>& slews,
                          const std::vector<double>& loads, double percent_limit, double ps_limit) {
    std::set<size_t> slew_intervals, load_intervals;
    AxisProposal proposal;
    auto misses = [&](const StudyPoint& p) {
        return std::abs(p.error_percent()) > percent_limit && std::abs(p.error_ps()) > ps_limit;
    };
    for (const auto& table : tables) {
        auto find = [&](size_t i, size_t j) -> const StudyPoint* {
            for (const auto& p : table.points)
                if (p.i == i && p.j == j) return &p;
            return nullptr;
        };
        for (const auto& p : table.points) {
            if (!misses(p)) continue;
            bool slew_between = p.i % 2 == 1, load_between = p.j % 2 == 1;
            if (slew_between && load_between) {
                // compare the one-axis errors beside the point
                double along_slew = 0, along_load = 0;
                for (const StudyPoint* q : {find(p.i, p.j - 1), find(p.i, p.j + 1)})
                    if (q) along_slew = std::max(along_slew, std::abs(q->error_percent()));
                for (const StudyPoint* q : {find(p.i - 1, p.j), find(p.i + 1, p.j)})
                    if (q) along_load = std::max(along_load, std::abs(q->error_percent()));
                if (along_slew >= along_load)
                    load_between = false;
                else
                    slew_between = false;
            }
            char line[256];
            std::snprintf(line, sizeof line, "%s (%s): %.2f%%, %.2f ps at slew %g ns, load %g pF",
                          table.name.c_str(), midpoint_name(table.kind).c_str(), p.error_percent(),
                          p.error_ps(), p.slew, p.load);
            proposal.reasons.push_back(line);
            if (slew_between) slew_intervals.insert(p.i / 2);
            if (load_between) load_intervals.insert(p.j / 2);
        }
    }
    auto refine = [](const std::vector<double>& axis, const std::set<size_t>& intervals) {
        std::vector<double> out;
        for (size_t k = 0; k < axis.size(); ++k) {
            if (k > 0 && intervals.count(k - 1)) out.push_back(std::sqrt(axis[k - 1] * axis[k]));
            out.push_back(axis[k]);
        }
        return out;
    };
    proposal.slews = refine(slews, slew_intervals);
    proposal.loads = refine(loads, load_intervals);
    return proposal;
}

std::vector<StudyTable> run_delay_study(const std::string& template_text, const CellConfig& cell,
                                        const CellBench& bench, const std::vector<DelayArc>& arcs,
                                        const std::vector<double>& slews, const std::vector<double>& loads,
                                        const Thresholds& thresholds, const DelaySettings& settings,
                                        const spice::RunOptions& options) {
    struct Job {
        const DelayArc* arc;
        Midpoint kind;
        std::vector<double> slews, loads;
    };
    std::vector<Job> jobs;
    std::vector<spice::Deck> decks;
    for (const auto& arc : arcs)
        for (Midpoint kind : {Midpoint::geometric, Midpoint::arithmetic}) {
            Job job{&arc, kind, with_midpoints(slews, kind), with_midpoints(loads, kind)};
            spice::Deck deck = delay_deck(template_text, cell, bench, arc, job.slews, job.loads, thresholds, settings);
            deck.label += "/study-" + midpoint_name(kind);
            decks.push_back(deck);
            jobs.push_back(job);
        }
    std::vector<spice::RunOutcome> outcomes = spice::run_decks(decks, options);
    std::vector<StudyTable> tables;
    for (size_t k = 0; k < jobs.size(); ++k) {
        const Job& job = jobs[k];
        DelayTables parsed = parse_delay(outcomes[k], decks[k].label, job.slews, job.loads, thresholds);
        std::string edge = edge_name(job.arc->output_edge);
        std::string pin = job.arc->output + " ";
        tables.push_back(compare_midpoints(pin + "cell_" + edge, job.kind, parsed.delay));
        tables.push_back(compare_midpoints(pin + edge + "_transition", job.kind, parsed.transition));
    }
    return tables;
}

}  // namespace otsh
