#include "characterize/pincap.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <sstream>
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

double share(double percent) { return percent / 100; }

}  // namespace

PincapState pincap_state(const CellConfig& cell, const CellPorts& ports, const std::string& pin,
                         const std::map<std::string, bool>& side_levels) {
    auto [clock, active_high] = clock_pin(cell.clocked_on);
    if (std::find(ports.inputs.begin(), ports.inputs.end(), pin) == ports.inputs.end())
        throw std::runtime_error(cell.name + ": " + pin + " is not an input");
    PincapState state;
    std::map<std::string, bool> inactive = otsh::side_levels(cell);
    for (const auto& input : ports.inputs) {
        if (input == pin) continue;
        bool level = input == clock ? !active_high : false;
        auto own = inactive.find(input);
        if (own != inactive.end()) level = own->second;
        auto it = side_levels.find(input);
        if (it != side_levels.end()) level = it->second;
        state.holds[input] = level;
    }

    // A clear or preset ramps through its active level, so IQ starts at the value that it
    // forces and the ramp never changes what is stored.
    if (inactive.count(pin)) state.iq = !cell.preset.empty() && clock_pin(cell.preset).first == pin;
    return state;
}

spice::Deck pincap_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                        const std::string& pin, const PincapState& state, const Thresholds& thresholds,
                        const PincapSettings& settings) {
    if (!(settings.slew > 0 && settings.settle > 0 && settings.tmax > 0))
        throw std::runtime_error("pin capacitance slew, settle and tmax must be positive");
    if (!(settings.tail_share > 0 && settings.tail_share < 1))
        throw std::runtime_error("pin capacitance tail share must lie between 0 and 1");
    double rise_span = share(thresholds.slew_upper_rise - thresholds.slew_lower_rise);
    double fall_span = share(thresholds.slew_upper_fall - thresholds.slew_lower_fall);
    double rise_mid = share(thresholds.input_rise), fall_mid = share(thresholds.input_fall);
    if (!(rise_span > 0 && fall_span > 0 && rise_mid > 0 && rise_mid < 1 && fall_mid > 0 && fall_mid < 1))
        throw std::runtime_error("pin capacitance: thresholds out of order");
    double vdd = bench.corner.vdd;
    double rise_ramp = settings.slew / rise_span, fall_ramp = settings.slew / fall_span;
    if (!(rise_ramp < settings.settle && fall_ramp < settings.settle))
        throw std::runtime_error("pin capacitance: a ramp is longer than its settling window");
    auto fields = common_fields(cell, bench, pin, state, "pin capacitance");
    double rise_start = settings.start;
    double fall_start = rise_start + settings.settle;
    double stop = fall_start + settings.settle;
    fields["ic"] = state_values(cell, state.iq, vdd);
    fields["rise_start"] = spice_number(rise_start);
    fields["rise_end"] = spice_number(rise_start + rise_ramp);
    fields["fall_start"] = spice_number(fall_start);
    fields["fall_end"] = spice_number(fall_start + fall_ramp);
    fields["rise_mid"] = spice_number(rise_start + rise_mid * rise_ramp);
    // a falling ramp reaches the threshold after (1 - threshold) of its length
    fields["fall_mid"] = spice_number(fall_start + (1 - fall_mid) * fall_ramp);
    fields["rise_swing"] = spice_number(rise_mid * vdd);
    fields["fall_swing"] = spice_number((1 - fall_mid) * vdd);
    fields["stop"] = spice_number(stop);
    fields["tmax"] = spice_number(settings.tmax);
    fields["rise_tail"] = spice_number(fall_start - settings.tail_share * settings.settle);
    fields["fall_tail"] = spice_number(stop - settings.tail_share * settings.settle);
    fields["tail_limit"] = spice_number(settings.tail_limit);
    spice::Deck deck;
    deck.label = cell.name + "/" + bench.corner.name + "/" + pin + "/capacitance";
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

// load check

namespace {

void check_load_settings(const LoadSettings& settings) {
    if (settings.copies < 1) throw std::runtime_error("load check: copies must be at least 1");
    if (!(settings.input_slew > 0 && settings.start > 0 && settings.gap > 0 && settings.tail > 0 && settings.tmax > 0))
        throw std::runtime_error("load check: slew, start, gap, tail and tmax must be positive");
    if (!(settings.first_low > 0 && settings.first_high > settings.first_low))
        throw std::runtime_error("load check: the first bracket must be positive and in order");
    if (!(settings.resolution > 0 && settings.resolution < 0.1) || settings.max_trials < 3 || settings.max_doublings < 0)
        throw std::runtime_error("load check: resolution, trials or doublings out of range");
}

// the same input ramps in both benches, and the trip points on the driver's output
std::map<std::string, std::string> load_fields(const std::string& models, const Corner& corner, const Driver& driver,
                                               const Thresholds& thresholds, const LoadSettings& settings) {
    check_load_settings(settings);
    double vdd = corner.vdd;
    if (!(vdd > 0)) throw std::runtime_error(corner.name + ": no vdd");
    double rise_ramp = settings.input_slew / share(thresholds.slew_upper_rise - thresholds.slew_lower_rise);
    double fall_ramp = settings.input_slew / share(thresholds.slew_upper_fall - thresholds.slew_lower_fall);
    if (!(rise_ramp > 0 && fall_ramp > 0 && rise_ramp < settings.gap && fall_ramp < settings.tail))
        throw std::runtime_error("load check: input ramps do not fit their windows");
    double rise_start = settings.start, fall_start = settings.start + settings.gap;
    return {
        {"models", models},
        {"section", corner.process},
        {"temp", spice_number(corner.temp)},
        {"vdd", spice_number(vdd)},
        {"driver_include", ".include \"" + driver.netlist + "\""},
        {"rise_start", spice_number(rise_start)},
        {"rise_end", spice_number(rise_start + rise_ramp)},
        {"fall_start", spice_number(fall_start)},
        {"fall_end", spice_number(fall_start + fall_ramp)},
        {"stop", spice_number(fall_start + settings.tail)},
        {"tmax", spice_number(settings.tmax)},
        {"in_mid_rise", spice_number(rise_start + share(thresholds.input_rise) * rise_ramp)},
        {"in_mid_fall", spice_number(fall_start + (1 - share(thresholds.input_fall)) * fall_ramp)},
        {"mid_rise", spice_number(share(thresholds.output_rise) * vdd)},
        {"mid_fall", spice_number(share(thresholds.output_fall) * vdd)},
        {"low_rise", spice_number(share(thresholds.slew_lower_rise) * vdd)},
        {"high_rise", spice_number(share(thresholds.slew_upper_rise) * vdd)},
        {"low_fall", spice_number(share(thresholds.slew_lower_fall) * vdd)},
        {"high_fall", spice_number(share(thresholds.slew_upper_fall) * vdd)},
    };
}

// the driver's instance line, its input on in_node and its output on out_node
std::string driver_line(const Driver& driver, const std::string& instance, const std::string& in_node,
                        const std::string& out_node) {
    CellConfig config;
    config.name = driver.cell;
    config.functions = {{driver.output, driver.input}};
    CellPorts ports = cell_ports(config, driver.netlist);
    if (ports.inputs != std::vector<std::string>{driver.input} || ports.outputs != std::vector<std::string>{driver.output})
        throw std::runtime_error(driver.cell + ": a driver needs exactly the input " + driver.input + " and the output " +
                                 driver.output);
    std::istringstream nodes(instance_connections(ports));
    std::string text = instance, node;
    for (const auto& port : ports.order) {
        nodes >> node;
        text += " " + (port == driver.input ? in_node : port == driver.output ? out_node : node);
    }
    return text + " " + driver.cell;
}

double required_value(const spice::RunOutcome& outcome, const std::string& label, const std::string& name) {
    if (!outcome.ok) throw std::runtime_error(label + ": run failed: " + outcome.error);
    if (!outcome.has(name)) throw std::runtime_error(label + ": no " + name + " line");
    return outcome.get(name);
}

}  // namespace

spice::Deck pincap_drive_deck(const std::string& template_text, const CellConfig& cell, const CellBench& bench,
                              const Driver& driver, const std::string& pin, const PincapState& state,
                              const Thresholds& thresholds, const LoadSettings& settings) {
    auto fields = load_fields(bench.models, bench.corner, driver, thresholds, settings);
    auto common = common_fields(cell, bench, pin, state, "pin load");
    for (const char* name : {"title", "netlist", "holds"}) fields[name] = common[name];
    if (driver.netlist == bench.netlist) fields["driver_include"] = "* the driver is in the cell's netlist";
    CellPorts ports = cell_ports(cell, bench.netlist);

    // each copy has the pin on the driver's output, its own outputs and its own storage
    std::string copies, ic;
    std::string single_ic = state_values(cell, state.iq, bench.corner.vdd);
    for (int k = 1; k <= settings.copies; ++k) {
        std::string suffix = "_" + std::to_string(k);
        std::istringstream nodes(instance_connections(ports));
        std::string line = "xdut" + suffix, node;
        for (const auto& port : ports.order) {
            nodes >> node;
            bool output = std::find(ports.outputs.begin(), ports.outputs.end(), port) != ports.outputs.end();
            line += " " + (port == pin ? std::string("pins") : output ? node + suffix : node);
        }
        copies += line + " " + cell.name + "\n";
        std::string values = single_ic;
        for (size_t at = values.find("xdut."); at != std::string::npos; at = values.find("xdut.", at)) {
            values.replace(at, 5, "xdut" + suffix + ".");
            at += 5 + suffix.size();
        }
        ic += (ic.empty() ? "" : " ") + values;
    }
    fields["copies"] = std::to_string(settings.copies);
    fields["copies_text"] = copies;
    fields["ic"] = ic;
    fields["driver_pins"] = driver_line(driver, "xdriver_pins", "in_pins", "pins");
    spice::Deck deck;
    deck.label = cell.name + "/" + bench.corner.name + "/" + pin + "/load";
    deck.text = spice::render(template_text, fields);
    return deck;
}

DriverTiming parse_pincap_drive(const spice::RunOutcome& outcome, const std::string& label) {
    DriverTiming t;
    t.delay_rise = required_value(outcome, label, "delay_rise");
    t.delay_fall = required_value(outcome, label, "delay_fall");
    t.slew_rise = required_value(outcome, label, "slew_rise");
    t.slew_fall = required_value(outcome, label, "slew_fall");
    for (double v : {t.delay_rise, t.delay_fall, t.slew_rise, t.slew_fall})
        if (!(v > 0)) throw std::runtime_error(label + ": a delay or slew of the pins is not positive");
    return t;
}

spice::Deck pincap_equivalent_deck(const std::string& template_text, const std::string& models,
                                   const Corner& corner, const Driver& driver, const DriverTiming& pins,
                                   const Thresholds& thresholds, const LoadSettings& settings) {
    auto fields = load_fields(models, corner, driver, thresholds, settings);
    for (double v : {pins.delay_rise, pins.delay_fall, pins.slew_rise, pins.slew_fall})
        if (!(v > 0)) throw std::runtime_error("load check: a target delay or slew is not positive");
    fields["title"] = "equivalent load " + driver.cell + " " + corner.name;
    fields["driver_ideal"] = driver_line(driver, "xdriver_ideal", "in_ideal", "ideal");
    fields["targets"] = spice_number(pins.delay_rise) + " " + spice_number(pins.delay_fall) + " " +
                        spice_number(pins.slew_rise) + " " + spice_number(pins.slew_fall);
    fields["first_low"] = spice_number(settings.first_low * settings.copies);
    fields["first_high"] = spice_number(settings.first_high * settings.copies);
    fields["max_doublings"] = std::to_string(settings.max_doublings);
    fields["resolution"] = spice_number(settings.resolution);
    fields["max_trials"] = std::to_string(settings.max_trials);
    spice::Deck deck;
    deck.label = driver.cell + "/" + corner.name + "/equivalent";
    deck.text = spice::render(template_text, fields);
    return deck;
}

LoadEquivalents parse_pincap_equivalent(const spice::RunOutcome& outcome, const std::string& label, int copies) {
    if (copies < 1) throw std::runtime_error(label + ": copies must be at least 1");
    const char* names[] = {"delay_rise", "delay_fall", "slew_rise", "slew_fall"};
    double values[4];
    for (int q = 0; q < 4; ++q) {
        std::string index = std::to_string(q + 1);
        double status = required_value(outcome, label, "status@" + index);
        if (status == 1) throw std::runtime_error(label + ": " + names[q] + ": no capacitor brackets the pins");
        if (status != 0)
            throw std::runtime_error(label + ": " + names[q] + ": the search did not converge (status " +
                                     std::to_string((int)status) + ")");
        double total = required_value(outcome, label, "equivalent@" + index);
        if (!(total > 0)) throw std::runtime_error(label + ": " + names[q] + ": equivalent is not positive");
        values[q] = total / copies * 1e12;
    }
    return {values[0], values[1], values[2], values[3]};
}

LoadBound check_load(double written, double delay_equivalent, double slew_equivalent, double share_limit) {
    if (!(written > 0 && delay_equivalent > 0 && slew_equivalent > 0))
        throw std::runtime_error("load check: capacitances must be positive");
    if (!(share_limit >= 0 && share_limit < 1)) throw std::runtime_error("load check: share must lie in [0, 1)");
    LoadBound bound;
    bound.low = std::min(delay_equivalent, slew_equivalent);
    bound.high = std::max(delay_equivalent, slew_equivalent);
    if (written < bound.low)
        bound.outside = (bound.low - written) / bound.low;
    else if (written > bound.high)
        bound.outside = (written - bound.high) / bound.high;
    bound.within = bound.outside <= share_limit;
    return bound;
}

LoadOrder check_load_order(double written_rise, double written_fall, const LoadEquivalents& equivalents,
                           double resolution_share) {
    for (double v : {written_rise, written_fall, equivalents.delay_rise, equivalents.delay_fall, equivalents.slew_rise,
                     equivalents.slew_fall})
        if (!(v > 0 && std::isfinite(v))) throw std::runtime_error("load order: capacitances must be positive");
    if (!(resolution_share > 0 && resolution_share < 0.1))
        throw std::runtime_error("load order: resolution must lie between 0 and 0.1");
    LoadOrder order;
    order.written = written_rise - written_fall;
    order.delay = equivalents.delay_rise - equivalents.delay_fall;
    order.slew = equivalents.slew_rise - equivalents.slew_fall;
    order.delay_resolution = resolution_share * (equivalents.delay_rise + equivalents.delay_fall);
    order.slew_resolution = resolution_share * (equivalents.slew_rise + equivalents.slew_fall);

    // the sign of a difference beyond its resolution, 0 within it
    auto sign = [](double difference, double resolution) {
        return difference > resolution ? 1 : difference < -resolution ? -1 : 0;
    };
    int delay_sign = sign(order.delay, order.delay_resolution);
    if (delay_sign == sign(order.slew, order.slew_resolution)) order.order = delay_sign;
    order.against = order.order * order.written;
    order.within = order.against >= -order.delay_resolution;
    return order;
}

}  // namespace otsh
