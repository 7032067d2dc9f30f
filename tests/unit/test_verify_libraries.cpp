#include <gtest/gtest.h>

#include <unistd.h>

#include <filesystem>

#include "liberty/tree.h"
#include "verify/libraries.h"

namespace fs = std::filesystem;

namespace {

const std::string cases = std::string(OTSH_SOURCE_DIR) + "/tests/cases/";

// a build folder holding `ours` as lib/nokit_tt.lib, and a corner whose kit library is `kit`
struct Scratch {
    fs::path dir;
    otsh::Config config;
    otsh::Corner corner;

    Scratch(const std::string& name, const std::string& ours, const std::string& kit) {
        dir = fs::temp_directory_path() / ("otsh-libraries-" + name + "-" + std::to_string(::getpid()));
        fs::remove_all(dir);
        fs::create_directories(dir / "lib");
        if (!ours.empty()) fs::copy_file(cases + ours, dir / "lib" / "nokit_tt.lib");
        config.build = dir.string();
        corner.name = "nokit_tt";
        corner.kit_lib = cases + kit;
    }
    ~Scratch() { fs::remove_all(dir); }
};

}  // namespace

TEST(VerifyLibraries, OpensOursAndTheKitsWithItsHeader) {
    Scratch scratch("opens", "kit/ours.lib", "liberty/small.lib");
    auto libraries = otsh::open_libraries(scratch.config, scratch.corner);
    ASSERT_TRUE(libraries);
    EXPECT_EQ(libraries->path, (scratch.dir / "lib" / "nokit_tt.lib").string());
    EXPECT_EQ(libraries->ours.name(), "ours");
    EXPECT_EQ(libraries->kit.name(), "small_tt");
    EXPECT_EQ(libraries->header.library_name, "small_tt");
    EXPECT_EQ(libraries->header.slew_upper_threshold_pct_fall, 80);
}

TEST(VerifyLibraries, MissingLibraryGivesNothing) {
    Scratch scratch("missing", "", "liberty/small.lib");
    EXPECT_FALSE(otsh::open_libraries(scratch.config, scratch.corner));
}

TEST(VerifyLibraries, GarbledLibraryOrKitWithoutHeaderFails) {
    Scratch garbled("garbled", "liberty/garbled_token.lib", "liberty/small.lib");
    EXPECT_THROW(otsh::open_libraries(garbled.config, garbled.corner), std::runtime_error);
    Scratch headless("headless", "kit/ours.lib", "kit/kit.lib");
    EXPECT_THROW(otsh::open_libraries(headless.config, headless.corner), std::runtime_error);
}
