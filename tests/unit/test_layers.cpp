#include <gtest/gtest.h>

#include <unistd.h>

#include <algorithm>
#include <filesystem>
#include <fstream>
#include <map>
#include <regex>
#include <string>

namespace fs = std::filesystem;

namespace {

// A folder of src/ may include its own headers and those of lower layers only, so that the
// verify checks sit on top of what they check and never the other way round.
const std::map<std::string, int> layer = {
    {"common", 0}, {"liberty", 1}, {"spice", 1}, {"characterize", 2}, {"verify", 3},
};

// every quoted include of a folder that lies above the including file's own layer
std::vector<std::string> upward_includes(const fs::path& source) {
    std::vector<std::string> found;
    const std::regex include(R"re(^\s*#\s*include\s+"([a-z_]+)/[^"]+")re");
    for (const auto& entry : fs::recursive_directory_iterator(source)) {
        if (!entry.is_regular_file()) continue;
        std::string folder = entry.path().parent_path().filename().string();
        auto own = layer.find(folder);
        if (own == layer.end()) continue;  // main.cpp sits above every layer
        std::ifstream in(entry.path());
        std::string line;
        int number = 0;
        while (std::getline(in, line)) {
            ++number;
            std::smatch match;
            if (!std::regex_search(line, match, include)) continue;
            auto target = layer.find(match[1].str());
            if (target == layer.end() || target->second > own->second ||
                (target->second == own->second && target->first != own->first))
                found.push_back(fs::relative(entry.path(), source).string() + ":" + std::to_string(number) + ": " +
                                line);
        }
    }
    return found;
}

}  // namespace

TEST(Layers, NoFolderIncludesALayerAboveItsOwn) {
    fs::path source = fs::path(OTSH_SOURCE_DIR) / "src";
    ASSERT_TRUE(fs::is_directory(source / "characterize"));
    std::vector<std::string> found = upward_includes(source);
    std::string listing;
    for (const auto& line : found) listing += line + "\n";
    EXPECT_TRUE(found.empty()) << listing;
}

// the scan itself finds an upward include and one of a folder it does not know
TEST(Layers, ScanFindsAnUpwardInclude) {
    fs::path work = fs::temp_directory_path() / ("otsh-layers-" + std::to_string(::getpid()));
    fs::remove_all(work);
    fs::create_directories(work / "characterize");
    fs::create_directories(work / "common");
    std::ofstream(work / "characterize" / "flow.h") << "#include \"common/config.h\"\n#include \"verify/pending.h\"\n";
    std::ofstream(work / "common" / "config.h") << "#include <string>\n  #  include \"report/plot.h\"\n";
    std::vector<std::string> found = upward_includes(work);
    fs::remove_all(work);
    ASSERT_EQ(found.size(), 2u);
    std::sort(found.begin(), found.end());
    EXPECT_EQ(found[0], "characterize/flow.h:2: #include \"verify/pending.h\"");
    EXPECT_EQ(found[1], "common/config.h:2:   #  include \"report/plot.h\"");
}
