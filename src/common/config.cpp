#include "common/config.h"

#include <algorithm>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <stdexcept>

#include <toml++/toml.hpp>

namespace fs = std::filesystem;

namespace otsh {

namespace {

[[noreturn]] void fail(const std::string& file, const std::string& what) {
    throw std::runtime_error(file + ": " + what);
}

template <typename T, typename View>
T required(const View& node, const std::string& file, const std::string& key) {
    auto value = node.template value<T>();
    if (!value) fail(file, "'" + key + "' is missing or has the wrong type");
    return *value;
}

template <typename View>
std::vector<double> numbers(const View& node, const std::string& file,
                            const std::string& key) {
    const toml::array* array = node.as_array();
    if (!array || array->empty()) fail(file, "'" + key + "' must be a non-empty list of numbers");
    std::vector<double> values;
    for (const auto& item : *array) {
        auto v = item.value<double>();
        if (!v) fail(file, "'" + key + "' holds a non-number");
        values.push_back(*v);
    }
    for (size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) fail(file, "'" + key + "' must increase");
    return values;
}

template <typename View>
std::vector<std::string> strings(const View& node, const std::string& file,
                                 const std::string& key) {
    std::vector<std::string> values;
    const toml::array* array = node.as_array();
    if (!array) fail(file, "'" + key + "' must be a list of strings");
    for (const auto& item : *array) {
        auto v = item.value<std::string>();
        if (!v) fail(file, "'" + key + "' holds a non-string");
        values.push_back(*v);
    }
    return values;
}

toml::table parse(const std::string& path) {
    if (!fs::exists(path)) throw std::runtime_error(path + ": file not found");
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        throw std::runtime_error(path + ":" + std::to_string(e.source().begin.line) + ": " +
                                 std::string(e.description()));
    }
}

}  // namespace

std::string expand(const std::string& text) {
    std::string out;
    for (size_t i = 0; i < text.size();) {
        if (text[i] == '$') {
            size_t start = i + 1, end;
            std::string name;
            if (start < text.size() && text[start] == '{') {
                end = text.find('}', start);
                if (end == std::string::npos) throw std::runtime_error("unclosed ${ in '" + text + "'");
                name = text.substr(start + 1, end - start - 1);
                i = end + 1;
            } else {
                end = start;
                while (end < text.size() && (std::isalnum((unsigned char)text[end]) || text[end] == '_')) ++end;
                name = text.substr(start, end - start);
                i = end;
            }
            const char* value = std::getenv(name.c_str());
            if (!value || !*value) throw std::runtime_error("environment variable " + name + " is not set (in '" + text + "')");
            out += value;
        } else {
            out += text[i++];
        }
    }
    return out;
}

const Corner& Config::corner(const std::string& name) const {
    for (const auto& c : corners)
        if (c.name == name) return c;
    throw std::runtime_error(path + ": no corner named '" + name + "'");
}

std::string CellConfig::left_out_at(const std::string& corner) const {
    auto it = left_out.find(corner);
    return it == left_out.end() ? "" : it->second;
}

const std::vector<double>& Grid::loads(const std::string& output) const {
    auto own = output_loads.find(output);
    return own == output_loads.end() ? delay_loads : own->second;
}

const CellConfig& Config::cell(const std::string& name) const {
    for (const auto& c : cells)
        if (c.name == name || c.name == "sky130_fd_sc_hd__" + name) return c;
    throw std::runtime_error(path + ": no cell named '" + name + "'");
}

const Grid& Config::grid(const std::string& corner_name, const std::string& cell_name) const {
    if (!cell_name.empty()) {
        auto own = grids.find(corner_name + "/" + cell_name);
        if (own != grids.end()) return own->second;
    }
    auto it = grids.find(corner_name);
    if (it == grids.end()) throw std::runtime_error(path + ": no grid for corner '" + corner_name + "'");
    return it->second;
}

Config load_config(const std::string& path) {
    Config config;
    config.path = path;
    toml::table main = parse(path);
    fs::path folder = fs::path(path).parent_path();
    auto local = [&](const std::string& name) { return (folder / name).string(); };

    config.kit_lib_dir = expand(required<std::string>(main["kit"]["lib_dir"], path, "kit.lib_dir"));
    config.lef = expand(required<std::string>(main["kit"]["lef"], path, "kit.lef"));
    config.models = expand(required<std::string>(main["kit"]["models"], path, "kit.models"));
    config.netlists = required<std::string>(main["files"]["netlists"], path, "files.netlists");
    config.build = main["files"]["build"].value_or(std::string("build"));
    if (main["files"]["pending"]) {
        config.pending = local(required<std::string>(main["files"]["pending"], path, "files.pending"));
        if (!fs::is_regular_file(config.pending)) fail(path, "'files.pending' names " + config.pending + ", which is not a file");
    }
    config.workers = (int)main["run"]["workers"].value_or(int64_t(2));
    if (config.workers < 1) fail(path, "'run.workers' must be at least 1");
    config.sample = strings(main["run"]["sample"], path, "run.sample");

    auto criteria = main["criteria"];
    config.criteria.pushout = required<double>(criteria["pushout"], path, "criteria.pushout");
    config.criteria.glitch = required<double>(criteria["glitch"], path, "criteria.glitch");
    config.criteria.contour_points = (int)required<int64_t>(criteria["contour_points"], path, "criteria.contour_points");
    config.criteria.resolution = required<double>(criteria["resolution_ps"], path, "criteria.resolution_ps") * 1e-12;
    config.criteria.max_doublings = (int)required<int64_t>(criteria["max_doublings"], path, "criteria.max_doublings");
    if (!(config.criteria.pushout > 0 && config.criteria.pushout < 1)) fail(path, "criteria.pushout must lie between 0 and 1");
    if (!(config.criteria.glitch > 0 && config.criteria.glitch < 0.5)) fail(path, "criteria.glitch must lie between 0 and 0.5");
    if (config.criteria.contour_points < 0) fail(path, "criteria.contour_points must not be negative");
    if (!(config.criteria.resolution > 0)) fail(path, "criteria.resolution_ps must be positive");
    // times of the history before each race, each above 0 and at most 100 ns where given
    for (auto [key, into] : {std::pair<const char*, double*>{"select_lead_ns", &config.criteria.select_lead},
                             std::pair<const char*, double*>{"input_lead_ns", &config.criteria.input_lead},
                             std::pair<const char*, double*>{"store_ns", &config.criteria.store_time},
                             std::pair<const char*, double*>{"open_ns", &config.criteria.open_time}}) {
        auto given = criteria[key];
        if (!given) continue;
        auto value = given.value<double>();
        std::string name = std::string("criteria.") + key;
        if (!value) fail(path, name + " must be a number");
        if (!(*value > 0 && *value <= 100)) fail(path, name + " must lie above 0 and at most 100 ns");
        *into = *value * 1e-9;
    }

    auto verify = main["verify"];
    config.verify.kit_corners = strings(verify["kit_corners"], path, "verify.kit_corners");
    config.verify.kit_delay_slew_pct = required<double>(verify["kit_delay_slew_pct"], path, "verify.kit_delay_slew_pct");
    config.verify.kit_constraint_pct = required<double>(verify["kit_constraint_pct"], path, "verify.kit_constraint_pct");
    config.verify.offgrid_ps = required<double>(verify["offgrid_ps"], path, "verify.offgrid_ps");
    config.verify.offgrid_pct = required<double>(verify["offgrid_pct"], path, "verify.offgrid_pct");
    config.verify.offgrid_floor_ps = required<double>(verify["offgrid_floor_ps"], path, "verify.offgrid_floor_ps");

    const toml::table* study = main["study"].as_table();
    if (!study) fail(path, "no [study] table (start_slews and max_points of the refinement study)");
    for (const auto& [key, value] : *study) {
        std::string name(key.str());
        if (name != "start_slews" && name != "max_points") fail(path, "unknown key study." + name);
    }
    config.study.start_slews = numbers(main["study"]["start_slews"], path, "study.start_slews");
    config.study.max_points = (int)required<int64_t>(main["study"]["max_points"], path, "study.max_points");
    if (config.study.start_slews.size() < 2 || !(config.study.start_slews[0] > 0))
        fail(path, "'study.start_slews' needs two or more positive slews");
    if (config.study.max_points < (int)config.study.start_slews.size())
        fail(path, "'study.max_points' is less than the points of 'study.start_slews'");

    const toml::array* corners = main["corner"].as_array();
    if (!corners || corners->empty()) fail(path, "no [[corner]]");
    for (const auto& node : *corners) {
        const toml::table* t = node.as_table();
        if (!t) fail(path, "[[corner]] must be a table");
        Corner c;
        toml::node_view<const toml::node> view(t);
        c.name = required<std::string>(view["name"], path, "corner.name");
        c.process = required<std::string>(view["process"], path, "corner.process");
        if (c.process != "tt" && c.process != "ff" && c.process != "ss")
            fail(path, "corner " + c.name + ": process '" + c.process + "' is not one of tt, ff, ss");
        c.vdd = required<double>(view["vdd"], path, "corner.vdd");
        c.temp = required<double>(view["temp"], path, "corner.temp");
        c.extrapolated = c.temp < -40 || c.temp > 125;
        c.kit_lib = view["kit_lib"].value_or(std::string());
        if (c.kit_lib.empty()) c.kit_lib = config.kit_lib_dir + "/sky130_fd_sc_hd__" + c.name + ".lib";
        config.corners.push_back(c);
    }
    for (const auto& name : config.verify.kit_corners) {
        bool known = false;
        for (const auto& c : config.corners) known = known || c.name == name;
        if (!known) fail(path, "verify.kit_corners names '" + name + "', which is not a configured [[corner]]");
    }

    // cells
    std::string cells_path = local(required<std::string>(main["files"]["cells"], path, "files.cells"));
    toml::table cells = parse(cells_path);
    const toml::array* list = cells["cell"].as_array();
    if (!list || list->empty()) fail(cells_path, "no [[cell]]");
    for (const auto& node : *list) {
        toml::node_view<const toml::node> view(node.as_table());
        CellConfig c;
        c.name = required<std::string>(view["name"], cells_path, "cell.name");
        c.storage = required<std::string>(view["storage"], cells_path, "cell.storage");
        if (c.storage != "ff" && c.storage != "latch")
            fail(cells_path, c.name + ": storage must be ff or latch");
        c.clocked_on = required<std::string>(view["clocked_on"], cells_path, "cell.clocked_on");
        c.clock = c.clocked_on;
        if (!c.clock.empty() && c.clock[0] == '!') c.clock = c.clock.substr(1);
        c.next_state = required<std::string>(view["next_state"], cells_path, "cell.next_state");
        c.constrained = strings(view["constrained"], cells_path, "cell.constrained");

        // clear and preset, and the state with both asserted
        auto optional_text = [&](const char* key) {
            auto item = view[key];
            if (!item) return std::string();
            auto value = item.template value<std::string>();
            if (!value || value->empty()) fail(cells_path, c.name + ": '" + key + "' must be a non-empty string");
            return *value;
        };
        c.clear = optional_text("clear");
        c.preset = optional_text("preset");
        if (c.storage != "ff" && (!c.clear.empty() || !c.preset.empty()))
            fail(cells_path, c.name + ": only an ff has clear or preset here");
        c.clear_preset_var1 = optional_text("clear_preset_var1");
        c.clear_preset_var2 = optional_text("clear_preset_var2");
        // Liberty also has N and T, which OpenSTA 3.1.0 does not take (Warning 1282)
        for (const auto* var : {&c.clear_preset_var1, &c.clear_preset_var2})
            if (!var->empty() && (var->size() != 1 || std::string("LHX").find((*var)[0]) == std::string::npos))
                fail(cells_path, c.name + ": clear_preset_var '" + *var +
                                     "' is not one of L, H, X (OpenSTA 3.1.0 warns on Liberty's N and T)");
        if (c.clear_preset_var1.empty() != c.clear_preset_var2.empty())
            fail(cells_path, c.name + ": clear_preset_var1 and clear_preset_var2 come together");
        if (!c.clear_preset_var1.empty() && c.clear.empty() && c.preset.empty())
            fail(cells_path, c.name + ": clear_preset_var1 and clear_preset_var2 need a clear or a preset");
        if (const toml::table* f = view["functions"].as_table())
            for (const auto& [pin, fn] : *f) c.functions[std::string(pin.str())] = fn.value_or(std::string());
        if (c.functions.empty()) fail(cells_path, c.name + ": no output functions");
        if (const toml::table* s = view["state_nodes"].as_table())
            for (const auto& [node_name, value] : *s) c.state_nodes[std::string(node_name.str())] = value.value_or(std::string());
        if (c.state_nodes.empty()) fail(cells_path, c.name + ": no state_nodes");
        if (const toml::table* m = view["master_nodes"].as_table())
            for (const auto& [node_name, value] : *m) {
                auto meaning = value.value<std::string>();
                if (!meaning || (*meaning != "IQ" && *meaning != "!IQ"))
                    fail(cells_path, c.name + ": master node " + std::string(node_name.str()) + " must be \"IQ\" or \"!IQ\"");
                c.master_nodes[std::string(node_name.str())] = *meaning;
            }
        if (const toml::table* out = view["left_out"].as_table()) {
            for (const auto& [corner_name, reason] : *out) {
                std::string name(corner_name.str());
                bool known = false;
                for (const auto& corner : config.corners) known = known || corner.name == name;
                if (!known) fail(cells_path, c.name + ": left_out names '" + name + "', which is not a configured [[corner]]");
                auto text = reason.value<std::string>();
                if (!text || text->empty()) fail(cells_path, c.name + ": left_out." + name + " must give its reason");
                c.left_out[name] = *text;
            }
        } else if (view["left_out"]) {
            fail(cells_path, c.name + ": left_out must be a table of reasons by corner");
        }
        config.cells.push_back(c);
    }

    // grids
    std::string grids_path = local(required<std::string>(main["files"]["grids"], path, "files.grids"));
    toml::table grids = parse(grids_path);
    for (const auto& c : config.corners) {
        auto view = grids[c.name];
        if (!view) fail(grids_path, "no table [" + c.name + "]");
        Grid g;
        g.clock_slews = numbers(view["clock_slews"], grids_path, c.name + ".clock_slews");
        g.data_slews = numbers(view["data_slews"], grids_path, c.name + ".data_slews");
        g.delay_slews = numbers(view["delay_slews"], grids_path, c.name + ".delay_slews");
        g.delay_loads = numbers(view["delay_loads"], grids_path, c.name + ".delay_loads");
        g.run = view["run"].value_or(std::string());
        config.grids[c.name] = g;

        // a cell's own axes: a sub-table named by the cell, each key replacing the corner's
        for (const auto& [key, node] : *view.as_table()) {
            const toml::table* own = node.as_table();
            if (!own) continue;
            std::string cell_name(key.str());
            bool known = false;
            for (const auto& cell : config.cells) known = known || cell.name == cell_name;
            if (!known) fail(grids_path, "[" + c.name + "." + cell_name + "] names no configured cell");
            Grid cell_grid = g;
            std::string where = c.name + "." + cell_name + ".";
            for (const auto& [field, axis] : {std::pair<const char*, std::vector<double>*>{"clock_slews", &cell_grid.clock_slews},
                                              {"data_slews", &cell_grid.data_slews},
                                              {"delay_slews", &cell_grid.delay_slews},
                                              {"delay_loads", &cell_grid.delay_loads}})
                if ((*own)[field]) *axis = numbers((*own)[field], grids_path, where + field);
            if (const toml::table* outputs = (*own)["output_loads"].as_table()) {
                for (const auto& [output, axis] : *outputs) {
                    std::string pin(output.str());
                    const CellConfig* named_cell = nullptr;
                    for (const auto& cell : config.cells)
                        if (cell.name == cell_name) named_cell = &cell;
                    if (!named_cell->functions.count(pin))
                        fail(grids_path, where + "output_loads." + pin + " names no output of the cell");
                    toml::node_view<const toml::node> axis_view(axis);
                    cell_grid.output_loads[pin] = numbers(axis_view, grids_path, where + "output_loads." + pin);
                }
            } else if ((*own)["output_loads"]) {
                fail(grids_path, where + "output_loads must be a table of load axes by output pin");
            }
            for (const auto& [field, value] : *own) {
                std::string name(field.str());
                if (name != "clock_slews" && name != "data_slews" && name != "delay_slews" && name != "delay_loads" &&
                    name != "output_loads" && name != "run")
                    fail(grids_path, "unknown key " + where + name);
            }
            cell_grid.run = (*own)["run"].value_or(g.run);
            config.grids[c.name + "/" + cell_name] = cell_grid;
        }
    }
    return config;
}

double offgrid_bound_ps(const VerifyLimits& limits, double reference_ps) {
    return std::min(limits.offgrid_ps, std::max(limits.offgrid_pct / 100 * std::fabs(reference_ps), limits.offgrid_floor_ps));
}

}  // namespace otsh
