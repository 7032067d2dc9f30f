#pragma once
#include <ostream>
#include <string>
#include <vector>

#include "characterize/flow.h"
#include "common/config.h"
#include "report/histogram.h"

namespace otsh {

// Runs a program with an argument list and no shell, its output and errors into log_path; returns
// its exit status, or -1 when it could not be started or did not exit.
int run_program(const std::vector<std::string>& arguments, const std::string& log_path);

// report kit over the selected corners: each corner's error list, then a histogram a class into
// figures; 0 when every corner's figures were written, else 1
int report_kit_histograms(const Config& config, const Selection& selection, const std::string& figures,
                          std::ostream& out);

}  // namespace otsh
