#include "characterize/flow.h"

#include <algorithm>
#include <cstdio>
#include <filesystem>
#include <functional>
#include <iostream>
#include <map>
#include <memory>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterize/library.h"
#include "characterize/parts.h"
#include "characterize/store.h"
#include "liberty/header.h"
#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

namespace otsh {

std::vector<const CellConfig*> selected_cells(const Config& config, const Selection& selection) {
    std::vector<const CellConfig*> cells;
    std::vector<std::string> names = selection.cells.empty() ? config.sample : selection.cells;
    if (names.size() == 1 && names[0] == "all") {
        for (const auto& c : config.cells) cells.push_back(&c);
        return cells;
    }
    for (const auto& name : names) cells.push_back(&config.cell(name));
    return cells;
}

std::vector<const Corner*> selected_corners(const Config& config, const Selection& selection) {
    std::vector<const Corner*> corners;
    if (selection.corners.empty()) {
        for (const auto& c : config.corners) corners.push_back(&c);
        return corners;
    }
    for (const auto& name : selection.corners) corners.push_back(&config.corner(name));
    return corners;
}

std::string netlist_path(const Config& config, const std::string& cell) {
    // absolute, because ngspice runs in a worker's folder
    return fs::absolute(fs::path(config.netlists) / (cell + ".spice")).lexically_normal().string();
}

std::string library_path(const Config& config, const std::string& corner) {
    return (fs::path(config.build) / "lib" / (corner + ".lib")).string();
}

OnlySpec parse_only(const std::string& text) {
    OnlySpec only;
    if (text.empty()) return only;
    std::vector<std::string> parts;
    std::stringstream in(text);
    std::string item;
    while (std::getline(in, item, '/')) parts.push_back(item);
    if (parts.size() < 3 || parts.size() > 5)
        throw std::runtime_error("--only " + text +
                                 ": expected CELL/CORNER/PIN[/EDGE][/i,j], CELL/CORNER/PIN/EDGE/replay or "
                                 "CELL/CORNER/PIN/capacitance");
    only.active = true;
    only.cell = parts[0];
    only.corner = parts[1];
    only.pin = parts[2];
    if (parts.size() == 4 && parts[3] == "capacitance") {
        only.capacitance = true;
    } else if (parts.size() >= 4) {
        if (parts[3] != "rise" && parts[3] != "fall")
            throw std::runtime_error("--only " + text + ": edge '" + parts[3] + "' is neither rise nor fall");
        only.edge = parts[3];
    }
    if (parts.size() == 5 && parts[4] == "replay") {
        only.replay = true;
    } else if (parts.size() == 5) {
        only.point = parse_point(parts[4]);
        only.has_point = true;
    }
    for (const auto& p : parts)
        if (p.empty()) throw std::runtime_error("--only " + text + ": an empty part");
    return only;
}

LeftOut left_out_cell(const std::string& cell, const std::string& corner, const std::string& reason) {
    return {cell + " at " + corner, reason, {"ot-setuphold:cell:" + cell + "/" + corner}, "ot-setuphold:cell:" + cell};
}

LeftOut left_out_corner(const std::string& corner, const std::string& reason) {
    return {corner, reason, {"ot-setuphold:corner:" + corner}, ""};
}

CornerCells corner_cells(const Config& config, const Corner& corner, const std::set<std::string>& selected,
                         const std::function<CellModel(const CellConfig&)>& assemble, std::ostream& out) {
    CornerCells result;
    std::vector<LeftOut> cells_left_out;
    for (const auto& cell : config.cells) {
        try {
            std::string reason = cell.left_out_at(corner.name);
            if (!reason.empty()) throw std::runtime_error("left out by the configuration: " + reason);
            result.models.push_back(assemble(cell));
        } catch (const std::exception& e) {
            if (selected.count(cell.name))
                cells_left_out.push_back(left_out_cell(cell.name, corner.name, e.what()));
            else
                out << "characterize: " << cell.name << " (not selected) left out of " << corner.name << ": " << e.what() << "\n";
        }
    }
    if (result.models.empty()) {
        for (const auto& item : cells_left_out) out << "characterize: " << item.what << ": " << item.reason << "\n";
        result.left_out.push_back(left_out_corner(corner.name, "no cell has all its parts"));
    } else {
        result.left_out = cells_left_out;
    }
    return result;
}

int judge_left_out(const std::vector<LeftOut>& items, const std::vector<PendingRow>& rows, std::ostream& out) {
    int failures = 0;
    for (const auto& item : items) {
        const PendingRow* excuse = nullptr;
        for (const auto& row : rows)
            for (const auto& key : item.keys)
                if (!excuse && row.key == key) excuse = &row;
        if (excuse) {
            out << "characterize: " << item.what << " left out, pending as " << excuse->key << " (" << excuse->reason
                << "): " << item.reason << "\n";
        } else {
            out << "characterize: FAILED " << item.what << " left out and not on the pending list as " << item.keys[0]
                << ": " << item.reason << "\n";
            for (const auto& row : rows)
                if (!item.bare_key.empty() && row.key == item.bare_key)
                    out << "characterize: the row " << row.key << " names no corner, and a configured cell is excused "
                        << "only corner by corner\n";
            ++failures;
        }
    }
    return failures;
}

namespace {

void write_library(const Config& config, const Corner& corner, const liberty::Group& kit,
                   const std::vector<CellModel>& cells) {
    liberty::Group library = build_library(kit, "ot_setuphold__" + corner.name, cells);
    std::string path = library_path(config, corner.name);
    fs::create_directories(fs::path(path).parent_path());
    std::string temporary = path + ".tmp";
    liberty::write_file(library, temporary);

    // every written file must read back to the tree that was written
    liberty::Group again = liberty::parse_file(temporary);
    std::string difference = liberty::first_difference(library, again);
    if (!difference.empty())
        throw std::runtime_error(path + " does not read back unchanged: " + difference);
    fs::rename(temporary, path);
    std::cout << "characterize: wrote " << path << " (" << cells.size() << " cells), read back unchanged\n";
}

}  // namespace

int characterize(const Config& config, const Selection& selection) {
    OnlySpec only = parse_only(selection.only);
    std::vector<const CellConfig*> cells = selected_cells(config, selection);
    std::vector<const Corner*> corners = selected_corners(config, selection);
    if (only.active) {
        cells.assign(1, &config.cell(only.cell));
        corners.assign(1, &config.corner(only.corner));
    }

    // kit headers, one parse per corner
    std::map<std::string, std::shared_ptr<liberty::Group>> kits;
    for (const Corner* corner : corners) {
        std::cout << "characterize: reading the header of " << corner->kit_lib << "\n";
        kits[corner->name] = std::make_shared<liberty::Group>(liberty::parse_file(corner->kit_lib));
    }

    std::vector<Job> jobs;
    for (const CellConfig* cell : cells) {
        std::string netlist = netlist_path(config, cell->name);
        if (!fs::exists(netlist))
            throw std::runtime_error(netlist + " is missing: run 'signoff extract signoff/setuphold.toml' first");
        for (const Corner* corner : corners) {
            liberty::Header header = liberty::read_header(*kits[corner->name]);
            PartContext context{config, *cell, *corner, header, netlist};
            context.scope.contours_at_middle_only = selection.contours_at_middle_only;
            for (auto& job : make_jobs(context, only)) jobs.push_back(std::move(job));
        }
    }
    if (jobs.empty()) throw std::runtime_error("nothing selected to characterize");

    // long decks first, so that two workers end together
    std::stable_sort(jobs.begin(), jobs.end(), [](const Job& a, const Job& b) { return a.weight > b.weight; });
    std::vector<spice::Deck> decks;
    for (const auto& job : jobs) decks.push_back(job.deck);
    spice::RunOptions options;
    options.build_dir = config.build;
    options.workers = selection.workers > 0 ? selection.workers : config.workers;
    int total_points = 0;
    for (const auto& job : jobs) total_points += job.points;
    std::cout << "characterize: " << decks.size() << " decks, " << total_points << " table points, on "
              << options.workers << " workers\n";
    int step = std::max(1, total_points / 50);
    options.point_progress = [&](int points) {
        if (points % step == 0 || points == total_points) {
            std::printf("characterize: %d of %d table points done\n", points, total_points);
            std::fflush(stdout);
        }
    };
    auto outcomes = spice::run_decks(decks, options, [&](int done, int total, int cached) {
        std::printf("characterize: %d of %d decks done, %d from cache\n", done, total, cached);
        std::fflush(stdout);
    });

    int failures = 0;
    for (size_t k = 0; k < jobs.size(); ++k) {
        try {
            if (!outcomes[k].ok) throw std::runtime_error(outcomes[k].error);
            std::string summary = jobs[k].store(outcomes[k]);
            std::cout << "characterize: " << jobs[k].deck.label << ": " << summary << "\n";
        } catch (const std::exception& e) {
            std::cout << "characterize: FAILED " << jobs[k].deck.label << ": " << e.what() << "\n";
            ++failures;
        }
    }

    // Libraries from the stored results of every configured cell. A cell that was not selected
    // goes in when its results are whole and is only named when they are not, because a sample
    // run leaves the other cells' results as an earlier run wrote them.
    std::set<std::string> selected;
    for (const CellConfig* cell : cells) selected.insert(cell->name);
    std::vector<LeftOut> left_out;
    for (const Corner* corner : corners) {
        liberty::Header header = liberty::read_header(*kits[corner->name]);
        auto assemble = [&](const CellConfig& cell) {
            PartContext context{config, cell, *corner, header, netlist_path(config, cell.name)};
            return assemble_cell(context);
        };
        CornerCells library = corner_cells(config, *corner, selected, assemble, std::cout);
        left_out.insert(left_out.end(), library.left_out.begin(), library.left_out.end());
        if (!library.models.empty()) {
            write_library(config, *corner, *kits[corner->name], library.models);
            continue;
        }
        // an earlier library of the corner would be read as this run's
        std::string path = library_path(config, corner->name);
        if (fs::remove(path)) std::cout << "characterize: removed the earlier " << path << "\n";
    }
    if (!left_out.empty()) {
        std::vector<PendingRow> rows;
        try {
            if (config.pending.empty()) throw std::runtime_error(config.path + ": no pending list ([files] pending)");
            rows = read_pending(config.pending);
        } catch (const std::exception& e) {
            std::cout << "characterize: FAILED reading the pending list: " << e.what() << "\n";
            ++failures;
        }
        failures += judge_left_out(left_out, rows, std::cout);
    }
    if (failures) std::cout << "characterize: " << failures << " failures\n";
    return failures ? 1 : 0;
}

}  // namespace otsh
