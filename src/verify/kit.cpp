#include "verify/kit.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

#include "liberty/table.h"

namespace otsh {

std::string table_class(const std::string& table_type) {
    if (table_type == "cell_rise" || table_type == "cell_fall") return "delay";
    if (table_type == "rise_transition" || table_type == "fall_transition") return "slew";
    if (table_type == "rise_constraint" || table_type == "fall_constraint") return "constraint";
    return "";
}

double median(std::vector<double> values) {
    if (values.empty()) throw std::runtime_error("median of no values");
    std::sort(values.begin(), values.end());
    size_t n = values.size();
    return n % 2 ? values[n / 2] : 0.5 * (values[n / 2 - 1] + values[n / 2]);
}

KitComparison compare_with_kit(const liberty::Group& ours, const liberty::Group& kit) {
    KitComparison result;
    for (const auto* cell : ours.groups("cell"))
        for (const auto* pin : cell->groups("pin"))
            for (const auto* timing : pin->groups("timing")) {
                const liberty::Value* related = timing->simple_value("related_pin");
                const liberty::Value* type = timing->simple_value("timing_type");
                const liberty::Value* when = timing->simple_value("when");
                for (const auto& child : timing->children) {
                    if (!child.is_group() || table_class(child.keyword).empty()) continue;
                    std::string key = cell->name() + "/" + pin->name() + "/" + (related ? related->text : "") + "/" +
                                      (type ? type->text : "combinational") + "/" + child.keyword;
                    try {
                        if (!related || !type) throw std::runtime_error("timing group without related_pin or timing_type");
                        liberty::Table2 mine = liberty::read_table(child);
                        liberty::Table2 reference = liberty::lookup_table(
                            kit, cell->name(), pin->name(), related->text, type->text, child.keyword,
                            when ? std::optional<std::string>(when->text) : std::nullopt);
                        for (size_t i = 0; i < mine.index_1.size(); ++i)
                            for (size_t j = 0; j < std::max<size_t>(1, mine.index_2.size()); ++j) {
                                double x2 = mine.index_2.empty() ? 0.0 : mine.index_2[j];
                                double expected = liberty::bilinear(reference, mine.index_1[i], x2);
                                if (expected == 0.0) throw std::runtime_error("kit value of zero at an entry");
                                double error = std::fabs(mine.values[i][j] - expected) / std::fabs(expected);
                                result.errors[table_class(child.keyword)].push_back(error);
                                result.by_table[key].push_back(error);
                            }
                    } catch (const std::exception& e) {
                        result.problems.push_back(key + ": " + e.what());
                    }
                }
            }
    return result;
}

}  // namespace otsh
