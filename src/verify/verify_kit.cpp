#include <cstdio>
#include <filesystem>
#include <iostream>

#include "characterize/flow.h"
#include "liberty/reader.h"
#include "verify/kit.h"
#include "verify/verify.h"

namespace otsh {

int verify_kit(const Config& config, const Selection& selection) {
    int failures = 0;
    for (const Corner* corner : selected_corners(config, selection)) {
        bool gated = false;
        for (const auto& name : config.verify.kit_corners) gated |= name == corner->name;
        std::string ours_path = library_path(config, corner->name);
        if (!std::filesystem::exists(ours_path)) {
            std::cout << corner->name << ": FAIL, " << ours_path << " is missing\n";
            ++failures;
            continue;
        }
        liberty::Group ours = liberty::parse_file(ours_path);
        liberty::Group kit = liberty::parse_file(corner->kit_lib);
        KitComparison comparison = compare_with_kit(ours, kit);
        for (const auto& problem : comparison.problems) {
            std::cout << corner->name << ": FAIL, not compared: " << problem << "\n";
            ++failures;
        }
        for (const auto& [table, errors] : comparison.by_table)
            std::printf("%s: %-60s median %6.2f%% of %zu entries\n", corner->name.c_str(), table.c_str(),
                        100 * median(errors), errors.size());

        std::vector<double> timing = comparison.errors["delay"];
        timing.insert(timing.end(), comparison.errors["slew"].begin(), comparison.errors["slew"].end());
        struct Class { const char* name; const std::vector<double>& errors; double bound; };
        for (const Class& c : {Class{"delays and slews", timing, config.verify.kit_delay_slew_pct},
                               Class{"constraints", comparison.errors["constraint"], config.verify.kit_constraint_pct}}) {
            if (c.errors.empty()) {
                std::cout << corner->name << ": FAIL, no " << c.name << " to compare\n";
                ++failures;
                continue;
            }
            double m = 100 * median(c.errors);
            bool pass = m <= c.bound;
            std::printf("%s: %s median error %.2f%% of %zu entries, bound %g%%: %s\n", corner->name.c_str(), c.name,
                        m, c.errors.size(), c.bound, gated ? (pass ? "PASS" : "FAIL") : "not gated here (signoff judges this corner)");
            if (gated && !pass) ++failures;
        }
    }
    std::cout << (failures ? "verify kit: FAIL" : "verify kit: PASS") << "\n";
    return failures ? 1 : 0;
}

}  // namespace otsh
