#include "characterize/store.h"

#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;
using nlohmann::json;

namespace otsh {

namespace {

void write_json(const std::string& path, const json& data) {
    fs::create_directories(fs::path(path).parent_path());
    std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary);
        if (!out) throw std::runtime_error("cannot write " + temporary);
        out << data.dump(1) << "\n";
    }
    fs::rename(temporary, path);
}

json read_json(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error(path + ": no stored result (run characterize for this part)");
    try {
        return json::parse(in);
    } catch (const json::exception& e) {
        throw std::runtime_error(path + ": garbled result file: " + e.what());
    }
}

}  // namespace

std::string result_path(const std::string& build, const std::string& cell, const std::string& corner,
                        const std::string& part) {
    return (fs::path(build) / "results" / cell / corner / (part + ".json")).string();
}

void save_search(const std::string& path, const Grid& grid, const std::vector<PointResult>& results) {
    json data;
    data["clock_slews"] = grid.clock_slews;
    data["data_slews"] = grid.data_slews;
    data["points"] = json::array();
    for (const auto& r : results) {
        json p = {{"row", r.point.row}, {"col", r.point.col}, {"ok", r.ok}, {"problem", r.problem},
                  {"status", r.status}, {"trials", r.trials}, {"t_ref", r.t_ref}, {"setup_end", r.setup_end},
                  {"hold_end", r.hold_end}, {"knee_setup", r.knee_setup}, {"knee_hold", r.knee_hold}};
        p["contour"] = json::array();
        for (const auto& c : r.contour) p["contour"].push_back({c.setup, c.hold});
        data["points"].push_back(p);
    }
    write_json(path, data);
}

std::vector<PointResult> load_search(const std::string& path, const Grid& grid) {
    json data = read_json(path);
    try {
        if (data.at("clock_slews").get<std::vector<double>>() != grid.clock_slews ||
            data.at("data_slews").get<std::vector<double>>() != grid.data_slews)
            throw std::runtime_error("its axes differ from the configuration's");
        std::vector<PointResult> results;
        for (const auto& p : data.at("points")) {
            PointResult r;
            r.point.row = p.at("row");
            r.point.col = p.at("col");
            r.ok = p.at("ok");
            r.problem = p.at("problem");
            r.status = p.at("status");
            r.trials = p.at("trials");
            r.t_ref = p.at("t_ref");
            r.setup_end = p.at("setup_end");
            r.hold_end = p.at("hold_end");
            r.knee_setup = p.at("knee_setup");
            r.knee_hold = p.at("knee_hold");
            for (const auto& c : p.at("contour")) r.contour.push_back({c.at(0), c.at(1)});
            results.push_back(r);
        }
        return results;
    } catch (const json::exception& e) {
        throw std::runtime_error(path + ": garbled result file: " + e.what());
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
}

void save_table(const std::string& path, const LutTable& table) {
    json data = {{"variable_1", table.variable_1}, {"variable_2", table.variable_2}, {"index_1", table.index_1},
                 {"index_2", table.index_2}, {"values", table.values}};
    write_json(path, data);
}

LutTable load_table(const std::string& path) {
    json data = read_json(path);
    try {
        LutTable t;
        t.variable_1 = data.at("variable_1");
        t.variable_2 = data.at("variable_2");
        t.index_1 = data.at("index_1").get<std::vector<double>>();
        t.index_2 = data.at("index_2").get<std::vector<double>>();
        t.values = data.at("values").get<std::vector<std::vector<double>>>();
        if (t.values.size() != t.index_1.size()) throw std::runtime_error("row count differs from index_1");
        for (const auto& row : t.values)
            if (row.size() != std::max<size_t>(1, t.index_2.size())) throw std::runtime_error("row length differs from index_2");
        return t;
    } catch (const json::exception& e) {
        throw std::runtime_error(path + ": garbled result file: " + e.what());
    } catch (const std::runtime_error& e) {
        throw std::runtime_error(path + ": " + e.what());
    }
}

void save_values(const std::string& path, const std::vector<std::pair<std::string, double>>& values) {
    json data = json::object();
    for (const auto& [name, value] : values) data[name] = value;
    write_json(path, data);
}

double load_value(const std::string& path, const std::string& name) {
    json data = read_json(path);
    if (!data.contains(name) || !data[name].is_number())
        throw std::runtime_error(path + ": no number '" + name + "'");
    return data[name].get<double>();
}

}  // namespace otsh
