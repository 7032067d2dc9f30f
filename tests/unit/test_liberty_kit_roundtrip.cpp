#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <memory>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

// Every Liberty file of sky130A and sky130_fd_sc_hdll is read, written and
// read again, and the two trees must be equal. A file that our reader refuses
// goes to OpenSTA, and the test fails unless OpenSTA refuses it too. A missing
// PDK_ROOT, folder or sta fails, because the machine and CI both have them.

namespace {

struct Refusal {
    fs::path file;
    std::string reason;  // "FILE:LINE: reason"
};

fs::path pdk_root() {
    const char* root = std::getenv("PDK_ROOT");
    return root ? fs::path(root) : fs::path();
}

// plain and gzipped Liberty files of a folder, sorted
std::vector<fs::path> liberty_files(const fs::path& folder) {
    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder)) {
        std::string name = entry.path().filename().string();
        auto ends_with = [&](const std::string& tail) {
            return name.size() > tail.size() && name.compare(name.size() - tail.size(), tail.size(), tail) == 0;
        };
        if (entry.is_regular_file() && (ends_with(".lib") || ends_with(".lib.gz"))) files.push_back(entry.path());
    }
    std::sort(files.begin(), files.end());
    return files;
}

// OpenSTA's verdict on each file, from one sta process: "" when it reads the
// file, its error when it refuses it. A file missing from the map got no
// verdict, which the caller treats as a failure.
std::map<std::string, std::string> opensta_verdicts(const std::vector<Refusal>& refusals) {
    fs::path script = fs::temp_directory_path() /
                      ("otsh_kit_roundtrip_" + std::to_string(::getpid()) + ".tcl");
    {
        std::ofstream tcl(script);
        for (const Refusal& refusal : refusals)
            tcl << "if {[catch {read_liberty {" << refusal.file.string() << "}} message]} {\n"
                << "    puts \"otsh-refused {" << refusal.file.string() << "} $message\"\n"
                << "} else {\n"
                << "    puts \"otsh-read {" << refusal.file.string() << "}\"\n"
                << "}\n";
    }

    std::map<std::string, std::string> verdicts;
    std::string command = "sta -no_init -no_splash -exit " + script.string() + " 2>&1";
    std::unique_ptr<FILE, int (*)(FILE*)> pipe(popen(command.c_str(), "r"), pclose);
    if (!pipe) return verdicts;
    char buffer[4096];
    while (std::fgets(buffer, sizeof buffer, pipe.get())) {
        std::string line(buffer);
        if (!line.empty() && line.back() == '\n') line.pop_back();
        for (const std::string& mark : {std::string("otsh-read {"), std::string("otsh-refused {")}) {
            if (line.rfind(mark, 0) != 0) continue;
            size_t close = line.find('}', mark.size());
            if (close == std::string::npos) continue;
            std::string file = line.substr(mark.size(), close - mark.size());
            verdicts[file] = mark == "otsh-read {" ? "" : line.substr(std::min(line.size(), close + 2));
        }
    }
    pipe.reset();
    fs::remove(script);
    return verdicts;
}

// Round trip of every file in the folders. Prints the counts and each
// refusal with OpenSTA's verdict.
void round_trip_folders(const std::vector<fs::path>& folders, size_t min_cells) {
    std::vector<fs::path> files;
    for (const fs::path& folder : folders) {
        ASSERT_TRUE(fs::is_directory(folder)) << folder << " is missing";
        std::vector<fs::path> found = liberty_files(folder);
        ASSERT_FALSE(found.empty()) << folder << " holds no Liberty file";
        files.insert(files.end(), found.begin(), found.end());
    }

    auto start = std::chrono::steady_clock::now();
    std::vector<Refusal> refusals;
    for (const fs::path& file : files) {
        liberty::Group kit;
        try {
            kit = liberty::parse_file(file.string());
        } catch (const liberty::ParseError& error) {
            refusals.push_back({file, error.what()});
            continue;
        }
        std::string written;
        try {
            written = liberty::write(kit);
        } catch (const std::exception& error) {
            ADD_FAILURE() << file << " reads but cannot be written: " << error.what();
            continue;
        }
        liberty::Group again = liberty::parse_string(written, file.filename().string() + " (written)");
        EXPECT_EQ(liberty::first_difference(kit, again), "") << file;
        EXPECT_TRUE(kit == again) << file;
        EXPECT_TRUE(liberty::write(again) == written) << file;
        EXPECT_GE(kit.groups("cell").size(), min_cells) << file;
    }
    double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();

    std::printf("  %zu files: %zu read, %zu refused (%.1f s)\n", files.size(), files.size() - refusals.size(),
                refusals.size(), seconds);
    if (refusals.empty()) return;

    std::map<std::string, std::string> verdicts = opensta_verdicts(refusals);
    size_t also_refused = 0;
    for (const Refusal& refusal : refusals) {
        auto verdict = verdicts.find(refusal.file.string());
        if (verdict == verdicts.end()) {
            ADD_FAILURE() << refusal.reason << "\n  OpenSTA gave no verdict (is sta on PATH?)";
        } else if (verdict->second.empty()) {
            ADD_FAILURE() << refusal.reason << "\n  OpenSTA reads this file";
        } else {
            ++also_refused;
            std::printf("  refused %s\n    OpenSTA refuses it too: %s\n", refusal.reason.c_str(),
                        verdict->second.c_str());
        }
    }
    std::printf("  %zu of the %zu refused files are refused by OpenSTA too\n", also_refused, refusals.size());
}

}  // namespace

TEST(LibertyKitRoundTrip, Sky130FdScHd) {
    fs::path root = pdk_root();
    ASSERT_FALSE(root.empty()) << "PDK_ROOT is not set";
    round_trip_folders({root / "sky130A/libs.ref/sky130_fd_sc_hd/lib"}, 400);
}

// the I/O cells and the SRAM macros
TEST(LibertyKitRoundTrip, Sky130aOtherLibraries) {
    fs::path root = pdk_root();
    ASSERT_FALSE(root.empty()) << "PDK_ROOT is not set";
    fs::path libs = root / "sky130A/libs.ref";
    ASSERT_TRUE(fs::is_directory(libs)) << libs << " is missing";

    std::vector<fs::path> folders;
    for (const auto& entry : fs::directory_iterator(libs))
        if (entry.path().filename() != "sky130_fd_sc_hd" && fs::is_directory(entry.path() / "lib"))
            folders.push_back(entry.path() / "lib");
    std::sort(folders.begin(), folders.end());
    for (const char* library : {"sky130_fd_io", "sky130_sram_macros"})
        EXPECT_NE(std::find(folders.begin(), folders.end(), libs / library / "lib"), folders.end())
            << library << " has no lib folder";
    round_trip_folders(folders, 1);
}

TEST(LibertyKitRoundTrip, Sky130FdScHdll) {
    fs::path root = pdk_root();
    ASSERT_FALSE(root.empty()) << "PDK_ROOT is not set";
    round_trip_folders({root / "sky130_fd_sc_hdll/nldm"}, 300);
}
