#include <gtest/gtest.h>

#include <algorithm>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <string>
#include <vector>

#include "liberty/reader.h"
#include "liberty/writer.h"

namespace fs = std::filesystem;

// Every sky130_fd_sc_hd Liberty file of the kit, the two ccsnoise ones
// included, is read, written and read again. A missing PDK_ROOT or folder
// fails the test, because the machine and CI both have the kit.
TEST(LibertyKitRoundTrip, EveryKitLibrary) {
    const char* pdk_root = std::getenv("PDK_ROOT");
    ASSERT_NE(pdk_root, nullptr) << "PDK_ROOT is not set";
    fs::path folder = fs::path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib";
    ASSERT_TRUE(fs::is_directory(folder)) << folder << " is missing";

    std::vector<fs::path> files;
    for (const auto& entry : fs::directory_iterator(folder)) {
        std::string name = entry.path().filename().string();
        if (name.rfind("sky130_fd_sc_hd__", 0) == 0 && entry.path().extension() == ".lib")
            files.push_back(entry.path());
    }
    std::sort(files.begin(), files.end());
    ASSERT_GE(files.size(), 3u);

    for (const fs::path& file : files) {
        auto start = std::chrono::steady_clock::now();
        liberty::Group kit = liberty::parse_file(file.string());
        std::string written = liberty::write(kit);
        liberty::Group again = liberty::parse_string(written, file.filename().string() + " (written)");
        EXPECT_EQ(liberty::first_difference(kit, again), "") << file;
        EXPECT_TRUE(kit == again) << file;
        EXPECT_TRUE(liberty::write(again) == written) << file;
        EXPECT_EQ(kit.groups("cell").size(), again.groups("cell").size());
        EXPECT_GT(kit.groups("cell").size(), 400u) << file;
        double seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
        std::printf("  %s: %zu cells, round trip %.2f s\n", file.filename().c_str(),
                    kit.groups("cell").size(), seconds);
    }
}
