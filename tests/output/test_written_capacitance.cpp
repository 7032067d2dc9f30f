#include <gtest/gtest.h>

#include <unistd.h>

#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>

#include "characterize/delay.h"
#include "characterize/flow.h"
#include "characterize/pincap.h"
#include "common/config.h"
#include "liberty/header.h"
#include "liberty/reader.h"

namespace fs = std::filesystem;
using namespace otsh;

namespace {

struct PinCase {
    std::string cell, pin, corner;
    double rise = 0, fall = 0;            // written, pF
    double kit_rise = 0, kit_fall = 0;    // the kit's, pF (0 when the kit has none)
    spice::Deck drive;
    Thresholds thresholds;
    const Corner* corner_config = nullptr;
};

double attribute(const liberty::Node* pin, const std::string& name) {
    const liberty::Value* value = pin ? pin->simple_value(name) : nullptr;
    return value ? liberty::to_number(value->text) : 0;
}

}  // namespace

// Each written rise_capacitance and fall_capacitance at every corner against a second
// simulation of another kind: a kit clkbuf_2 drives eight copies of the pin in ngspice,
// and the ideal capacitors that give the same 50% delay and the same slew (the header's
// thresholds) bound the written value, or it lies within 5% of the nearer one. The written
// rise - fall must also keep the order of the driver's two equivalents, where both order
// the edges beyond their resolution, so that a swap within the 5% fails. Every written cell
// is checked, and the CI sample's cells must be there.
TEST(WrittenCapacitance, WithinDriverEquivalentsAtEveryCorner) {
    auto started = std::chrono::steady_clock::now();
    const std::string source = OTSH_SOURCE_DIR;
    Config config = load_config(source + "/config/sky130_fd_sc_hd.toml");
    fs::path work = fs::temp_directory_path() / ("otsh-load-" + std::to_string(::getpid()));
    fs::remove_all(work);
    fs::create_directories(work);

    // the kit driver, extracted as the cells are
    Driver driver;
    driver.cell = "sky130_fd_sc_hd__clkbuf_2";
    std::string extract = "cd '" + source + "' && signoff extract signoff/setuphold.toml " + driver.cell + " --to '" +
                          (work / "extracted").string() + "' --out '" + (work / "extract").string() + "' > '" +
                          (work / "extract.log").string() + "' 2>&1";
    ASSERT_EQ(std::system(extract.c_str()), 0) << "signoff extract failed, see " << (work / "extract.log").string();
    driver.netlist = (work / "extracted" / (driver.cell + ".spice")).string();
    ASSERT_TRUE(fs::exists(driver.netlist)) << "signoff extract wrote no " << driver.netlist;

    LoadSettings settings;
    std::string drive_template = read_text_file(source + "/templates/pincap_drive.sp");
    std::string search_template = read_text_file(source + "/templates/pincap_equivalent.sp");
    std::vector<PinCase> cases;
    for (const auto& corner : config.corners) {
        std::string lib = (fs::path(source) / library_path(config, corner.name)).string();
        ASSERT_TRUE(fs::exists(lib)) << lib << " is missing: characterize first";
        liberty::Group library = liberty::parse_file(lib);
        liberty::Header header = liberty::read_header(library);
        ASSERT_EQ(header.capacitive_load_unit.si(), 1e-12) << lib << ": capacitive_load_unit is not 1 pF";
        Thresholds thresholds = thresholds_of(header);
        liberty::Group kit = liberty::parse_file(corner.kit_lib);
        for (const char* required : {"sky130_fd_sc_hd__dfxtp_4", "sky130_fd_sc_hd__dlxtn_1"})
            ASSERT_NE(library.find_group("cell", required), nullptr) << lib << " has no cell " << required;
        int pins = 0;
        for (const auto* cell_group : library.groups("cell")) {
            const CellConfig& cell = config.cell(cell_group->name());
            std::string netlist = (fs::path(source) / netlist_path(config, cell.name)).string();
            CellBench bench{config.models, netlist, corner};
            CellPorts ports = cell_ports(cell, netlist);
            const liberty::Node* kit_cell = kit.find_group("cell", cell.name);
            for (const auto& pin : ports.inputs) {
                const liberty::Node* pin_group = cell_group->find_group("pin", pin);
                ASSERT_NE(pin_group, nullptr) << lib << ": " << cell.name << " has no pin " << pin;
                PinCase c;
                c.cell = cell.name;
                c.pin = pin;
                c.corner = corner.name;
                c.rise = attribute(pin_group, "rise_capacitance");
                c.fall = attribute(pin_group, "fall_capacitance");
                ASSERT_GT(c.rise, 0) << lib << ": " << cell.name << "/" << pin << " has no rise_capacitance";
                ASSERT_GT(c.fall, 0) << lib << ": " << cell.name << "/" << pin << " has no fall_capacitance";
                const liberty::Node* kit_pin = kit_cell ? kit_cell->find_group("pin", pin) : nullptr;
                c.kit_rise = attribute(kit_pin, "rise_capacitance");
                c.kit_fall = attribute(kit_pin, "fall_capacitance");
                c.thresholds = thresholds;
                c.corner_config = &corner;
                c.drive = pincap_drive_deck(drive_template, cell, bench, driver, pin, pincap_state(cell, ports, pin),
                                            thresholds, settings);
                cases.push_back(c);
                ++pins;
            }
        }
        ASSERT_GT(pins, 0) << lib << ": no input pin";
    }

    // the pins, then the ideal capacitors, each on the configured workers and never from the cache
    spice::RunOptions options;
    options.build_dir = (work / "build").string();
    options.workers = config.workers;
    options.use_cache = false;
    std::vector<spice::Deck> drives;
    for (const auto& c : cases) drives.push_back(c.drive);
    std::vector<spice::RunOutcome> drive_outcomes = spice::run_decks(drives, options);
    std::vector<spice::Deck> searches;
    for (size_t k = 0; k < cases.size(); ++k) {
        DriverTiming timing = parse_pincap_drive(drive_outcomes.at(k), cases[k].drive.label);
        spice::Deck search = pincap_equivalent_deck(search_template, config.models, *cases[k].corner_config, driver,
                                                    timing, cases[k].thresholds, settings);
        search.label = cases[k].cell + "/" + cases[k].corner + "/" + cases[k].pin + "/equivalent";
        searches.push_back(search);
    }
    std::vector<spice::RunOutcome> search_outcomes = spice::run_decks(searches, options);

    std::printf("%-28s %-6s %-13s %-4s %10s %10s %10s %10s %8s  %s\n", "cell", "pin", "corner", "edge",
                "written_fF", "delay_eq", "slew_eq", "kit", "outside", "result");
    std::vector<LoadEquivalents> equivalents;
    for (size_t k = 0; k < cases.size(); ++k) {
        const PinCase& c = cases[k];
        LoadEquivalents e = parse_pincap_equivalent(search_outcomes.at(k), searches[k].label, settings.copies);
        equivalents.push_back(e);
        struct Edge {
            const char* name;
            double written, delay, slew, kit;
        };
        for (const Edge& edge : {Edge{"rise", c.rise, e.delay_rise, e.slew_rise, c.kit_rise},
                                 Edge{"fall", c.fall, e.delay_fall, e.slew_fall, c.kit_fall}}) {
            LoadBound bound = check_load(edge.written, edge.delay, edge.slew);
            std::printf("%-28s %-6s %-13s %-4s %10.4f %10.4f %10.4f %10.4f %7.2f%%  %s\n", c.cell.c_str(),
                        c.pin.c_str(), c.corner.c_str(), edge.name, 1e3 * edge.written, 1e3 * edge.delay,
                        1e3 * edge.slew, 1e3 * edge.kit, 100 * bound.outside, bound.within ? "pass" : "FAIL");
            EXPECT_TRUE(bound.within) << c.cell << "/" << c.pin << " at " << c.corner << ": written " << edge.name
                                      << "_capacitance " << edge.written << " pF lies " << 100 * bound.outside
                                      << "% outside [" << bound.low << ", " << bound.high << "] pF";
        }
    }

    // rise - fall of each pin, written against the driver's
    std::printf("\n%-28s %-6s %-13s %10s %10s %10s %10s %10s %5s %10s  %s\n", "cell", "pin", "corner",
                "written_dfF", "delay_d", "slew_d", "delay_res", "slew_res", "order", "against", "result");
    for (size_t k = 0; k < cases.size(); ++k) {
        const PinCase& c = cases[k];
        LoadOrder order = check_load_order(c.rise, c.fall, equivalents[k], settings.resolution);
        const char* heavier = order.order > 0 ? "rise" : order.order < 0 ? "fall" : "none";
        std::printf("%-28s %-6s %-13s %10.4f %10.4f %10.4f %10.4f %10.4f %5s %10.4f  %s\n", c.cell.c_str(), c.pin.c_str(),
                    c.corner.c_str(), 1e3 * order.written, 1e3 * order.delay, 1e3 * order.slew,
                    1e3 * order.delay_resolution, 1e3 * order.slew_resolution, heavier, 1e3 * order.against,
                    order.within ? "pass" : "FAIL");
        EXPECT_TRUE(order.within) << c.cell << "/" << c.pin << " at " << c.corner << ": written rise - fall "
                                  << order.written << " pF against the driver's " << heavier
                                  << " heavier (delay-equivalent " << order.delay << ", slew-equivalent "
                                  << order.slew << " pF), beyond the resolution " << order.delay_resolution
                                  << " pF";
    }
    fs::remove_all(work);
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count();
    std::printf("%zu benches of a pin at %zu corners in %.0f s\n", cases.size(), config.corners.size(), seconds);
}
