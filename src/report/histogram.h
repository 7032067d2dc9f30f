#pragma once
#include <cstddef>
#include <vector>

namespace otsh {

// Relative errors counted in fixed bins of percent. Bin k holds [k * width, (k + 1) * width), so a
// value on an edge is counted once, in the bin above the edge. Errors at or above the cap are
// counted together, so that a few entries against a kit value near zero (a relative error of
// hundreds of percent) do not stretch the axis.
struct Histogram {
    double width = 0;            // %
    double cap = 0;              // %, a whole number of bins
    std::vector<size_t> counts;  // from 0 up to the bin of the largest value below the cap
    size_t above = 0;            // errors at or above the cap
    double median = 0;           // %, verify kit's median, of every error
    double largest = 0;          // %
    size_t entries = 0;
};

// errors as |ours - kit| / |kit|; throws on an empty list, a NaN, infinite or negative error, a width
// that is not positive, or a cap that is not a whole number of bins
Histogram histogram_of(const std::vector<double>& errors, double width_pct, double cap_pct);

}  // namespace otsh
