#include "report/histogram.h"

#include <cmath>
#include <stdexcept>
#include <string>

#include "verify/kit.h"

namespace otsh {

namespace {

// The quotient can land a rounding step off an edge, so the bin is moved to agree with the edges
// k * width that the figure draws.
size_t bin_of(double pct, double width) {
    double k = std::floor(pct / width);
    if ((k + 1) * width <= pct) k += 1;
    else if (k * width > pct) k -= 1;
    return static_cast<size_t>(k);
}

}  // namespace

Histogram histogram_of(const std::vector<double>& errors, double width_pct, double cap_pct) {
    if (!(width_pct > 0) || !std::isfinite(width_pct))
        throw std::runtime_error("bin width " + std::to_string(width_pct) + "% is not a positive number");
    double bins = cap_pct / width_pct;
    if (!std::isfinite(bins) || bins < 1 || std::fabs(bins - std::round(bins)) > 1e-9)
        throw std::runtime_error("cap " + std::to_string(cap_pct) + "% is not a whole number of " +
                                 std::to_string(width_pct) + "% bins");
    if (errors.empty()) throw std::runtime_error("no errors to bin");
    for (double error : errors) {
        if (std::isnan(error)) throw std::runtime_error("an error is NaN");
        if (!std::isfinite(error)) throw std::runtime_error("an error is infinite");
        if (error < 0) throw std::runtime_error("an error is negative (" + std::to_string(error) + ")");
    }

    Histogram histogram;
    histogram.width = width_pct;
    histogram.cap = std::round(bins) * width_pct;
    histogram.entries = errors.size();
    histogram.median = 100 * median(errors);
    for (double error : errors) {
        double pct = 100 * error;
        if (pct > histogram.largest) histogram.largest = pct;
        if (pct >= histogram.cap) {
            ++histogram.above;
            continue;
        }
        size_t k = bin_of(pct, width_pct);
        if (k >= histogram.counts.size()) histogram.counts.resize(k + 1, 0);
        ++histogram.counts[k];
    }
    return histogram;
}

}  // namespace otsh
