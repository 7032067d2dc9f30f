#include "characterize/pincap.h"

#include <algorithm>
#include <cctype>
#include <stdexcept>

namespace otsh {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

std::map<std::string, std::string> common_fields(const CellConfig& cell, const CellBench& bench, const std::string& pin,
                                                 const PincapState& state, const std::string& kind) {
    const Corner& corner = bench.corner;
    if (!(corner.vdd > 0)) throw std::runtime_error(corner.name + ": no vdd");
    CellPorts ports = cell_ports(cell, bench.netlist);
    if (std::find(ports.inputs.begin(), ports.inputs.end(), pin) == ports.inputs.end())
        throw std::runtime_error(cell.name + ": " + pin + " is not an input");
    return {
        {"title", kind + " " + cell.name + " " + corner.name + " " + pin},
        {"models", bench.models},
        {"section", corner.process},
        {"netlist", bench.netlist},
        {"temp", spice_number(corner.temp)},
        {"vdd", spice_number(corner.vdd)},
        {"holds", hold_sources(ports, state.holds, {pin}, corner.vdd)},
        {"pin", lower(pin)},
        {"connections", instance_connections(ports)},
        {"cell", cell.name},
    };
}

}  // namespace

PincapState pincap_state(const CellConfig& cell, const CellPorts& ports, const std::string& pin,
                         const std::map<std::string, bool>& side_levels) {
    auto [clock, active_high] = clock_pin(cell.clocked_on);
    if (std::find(ports.inputs.begin(), ports.inputs.end(), pin) == ports.inputs.end())
        throw std::runtime_error(cell.name + ": " + pin + " is not an input");
    PincapState state;
    for (const auto& input : ports.inputs) {
        if (input == pin) continue;
        bool level = input == clock ? !active_high : false;
        auto it = side_levels.find(input);
        if (it != side_levels.end()) level = it->second;
        state.holds[input] = level;
    }
    return state;
}

spice::Deck pincap_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                        const std::string& pin, const PincapState& state, const PincapSettings& settings) {
    if (!(settings.ramp > 0 && settings.settle > 0 && settings.tmax > 0))
        throw std::runtime_error("pin capacitance ramp, settle and tmax must be positive");
    if (!(settings.tail_share > 0 && settings.tail_share < 1))
        throw std::runtime_error("pin capacitance tail share must lie between 0 and 1");
    auto fields = common_fields(cell, bench, pin, state, "pin capacitance");
    double rise_start = settings.start;
    double rise_end = rise_start + settings.ramp;
    double fall_start = rise_end + settings.settle;
    double fall_end = fall_start + settings.ramp;
    double stop = fall_end + settings.settle;
    fields["ic"] = state_values(cell, state.iq, bench.corner.vdd);
    fields["rise_start"] = spice_number(rise_start);
    fields["rise_end"] = spice_number(rise_end);
    fields["fall_start"] = spice_number(fall_start);
    fields["fall_end"] = spice_number(fall_end);
    fields["stop"] = spice_number(stop);
    fields["tmax"] = spice_number(settings.tmax);
    fields["tail_percent"] = spice_number(settings.tail_share * 100);
    fields["rise_tail"] = spice_number(fall_start - settings.tail_share * settings.settle);
    fields["fall_tail"] = spice_number(stop - settings.tail_share * settings.settle);
    fields["tail_limit"] = spice_number(settings.tail_limit);
    spice::Deck deck;
    deck.label = cell.name + "/" + bench.corner.name + "/" + pin + "/capacitance";
    deck.text = spice::render(template_text, fields);
    return deck;
}

spice::Deck pincap_ac_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                           const std::string& pin, const PincapState& state, const PincapSettings& settings) {
    if (settings.ac_points < 2 || !(settings.ac_frequency > 0))
        throw std::runtime_error("small-signal check needs two biases and a positive frequency");
    auto fields = common_fields(cell, bench, pin, state, "small-signal pin capacitance");
    fields["nodeset"] = state_values(cell, state.iq, bench.corner.vdd);
    fields["points"] = std::to_string(settings.ac_points);
    fields["frequency"] = spice_number(settings.ac_frequency);
    spice::Deck deck;
    deck.label = cell.name + "/" + bench.corner.name + "/" + pin + "/capacitance-ac";
    deck.text = spice::render(template_text, fields);
    return deck;
}

PinCapacitance parse_pincap(const spice::RunOutcome& outcome, const std::string& label) {
    if (!outcome.ok) throw std::runtime_error(label + ": run failed: " + outcome.error);
    auto value = [&](const std::string& name) {
        if (!outcome.has(name)) throw std::runtime_error(label + ": no " + name + " line");
        return outcome.get(name);
    };
    double status = value("status");
    if (status != 0)
        throw std::runtime_error(label + ": status " + std::to_string((int)status) +
                                 (status == 1 ? " (charge still flowing at the window's end)"
                                              : " (charge of the wrong sign)"));
    PinCapacitance c;
    c.rise_capacitance = value("rise_capacitance") * 1e12;
    c.fall_capacitance = value("fall_capacitance") * 1e12;
    c.capacitance = value("capacitance") * 1e12;
    for (double v : {c.rise_capacitance, c.fall_capacitance, c.capacitance})
        if (!(v > 0)) throw std::runtime_error(label + ": capacitance is not positive");
    return c;
}

double parse_pincap_ac(const spice::RunOutcome& outcome, const std::string& label) {
    if (!outcome.ok) throw std::runtime_error(label + ": run failed: " + outcome.error);
    if (!outcome.has("ac_capacitance")) throw std::runtime_error(label + ": no ac_capacitance line");
    double c = outcome.get("ac_capacitance") * 1e12;
    if (!(c > 0)) throw std::runtime_error(label + ": capacitance is not positive");
    return c;
}

}  // namespace otsh
