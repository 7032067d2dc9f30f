#include <iostream>
#include <set>
#include <stdexcept>

#include <CLI/CLI.hpp>

#include "characterize/flow.h"
#include "characterize/study.h"
#include "common/config.h"
#include "liberty/cli.h"
#include "report/report.h"
#include "verify/pending.h"
#include "verify/verify.h"

int main(int argc, char** argv) {
    CLI::App app{"ot-setuphold: setup and hold of sky130_fd_sc_hd sequential cells, measured with ngspice"};
    app.require_subcommand(1);

    std::string config_path = "config/sky130_fd_sc_hd.toml";
    otsh::Selection selection;
    auto add_selection = [&](CLI::App* command) {
        command->add_option("-c,--config", config_path, "main configuration file")->check(CLI::ExistingFile);
        command->add_option("--cells", selection.cells, "cells (default: the configuration's sample; 'all' for every cell)");
        command->add_option("--corners", selection.corners, "corners (default: all)");
        command->add_option("-j,--workers", selection.workers, "ngspice workers (default: the configuration's)");
    };

    auto* characterize = app.add_subcommand("characterize", "simulate and write build/lib/CORNER.lib");
    add_selection(characterize);
    std::string contours = "all";
    characterize->add_option("--contours", contours,
                             "where to trace the whole contour: 'all' five contour points (the main job) or 'middle' alone (CI)")
        ->check(CLI::IsMember({"all", "middle"}));
    characterize->add_option("--only", selection.only, "CELL/CORNER/PART[/EDGE][/i,j] or CELL/CORNER/PIN/capacitance: re-run one part, take the rest from the results");

    auto* verify = app.add_subcommand("verify", "the project's own accuracy checks");
    verify->require_subcommand(1);
    auto* offgrid = verify->add_subcommand("offgrid", "search the setup and hold ends again at fixed off-grid slews, about the written value, against interpolation");
    auto* replay = verify->add_subcommand("replay", "simulate each written end at one point a table and judge it by its search's bound quantity");
    auto* kit = verify->add_subcommand("kit", "median error against the kit's tables at the unlike_kit corners");
    for (auto* command : {offgrid, replay, kit}) add_selection(command);

    auto* report = app.add_subcommand("report", "figures of the results");
    report->require_subcommand(1);
    auto* histograms = report->add_subcommand("kit", "histograms of the relative error against the kit's tables, a corner and arc class, drawn with gnuplot");
    std::string figures = "doc/figures";
    histograms->add_option("-c,--config", config_path, "main configuration file")->check(CLI::ExistingFile);
    histograms->add_option("--corners", selection.corners, "corners (default: all)");
    histograms->add_option("-o,--output", figures, "folder of the SVG figures (default: doc/figures)");

    auto* study = app.add_subcommand("study", "refinement studies");
    study->require_subcommand(1);
    auto* study_grid = study->add_subcommand("grid", "grow the constraint axes until the middles interpolate within half the off-grid bound");
    add_selection(study_grid);

    auto* lib = app.add_subcommand("lib", "Liberty operations");
    lib->require_subcommand(1);
    auto* roundtrip = lib->add_subcommand("roundtrip", "parse and write a Liberty file");
    std::string in_path, out_path;
    roundtrip->add_option("input", in_path)->required();
    roundtrip->add_option("output", out_path)->required();

    auto* pending = app.add_subcommand("pending", "the pending list");
    pending->require_subcommand(1);
    auto* check = pending->add_subcommand("check", "fail when an accuracy check stands on the list");
    std::string pending_path = "signoff/pending";
    check->add_option("file", pending_path);
    check->add_option("-c,--config", config_path, "main configuration file, for its configured cells")->check(CLI::ExistingFile);

    CLI11_PARSE(app, argc, argv);
    std::cout << std::unitbuf;

    try {
        if (roundtrip->parsed()) return liberty::liberty_roundtrip_main(in_path, out_path);
        otsh::Config config = otsh::load_config(config_path);
        if (check->parsed()) {
            otsh::PlanParts parts;
            for (const auto& cell : config.cells) parts.configured_cells.insert(cell.name);
            for (const auto& corner : config.corners) parts.corners.insert(corner.name);
            return otsh::pending_check(pending_path, parts, std::cout);
        }
        if (characterize->parsed()) {
            selection.contours_at_middle_only = contours == "middle";
            return otsh::characterize(config, selection);
        }
        if (offgrid->parsed()) return otsh::verify_offgrid(config, selection);
        if (replay->parsed()) return otsh::verify_replay(config, selection);
        if (kit->parsed()) return otsh::verify_kit(config, selection);
        if (histograms->parsed()) return otsh::report_kit_histograms(config, selection, figures, std::cout);
        if (study_grid->parsed()) {
            std::string command = "ot-setuphold";
            for (int k = 1; k < argc; ++k) command += std::string(" ") + argv[k];
            return otsh::study_grid(config, selection, command);
        }
    } catch (const std::exception& e) {
        std::cerr << "ot-setuphold: " << e.what() << "\n";
        return 2;
    }
    return 0;
}
