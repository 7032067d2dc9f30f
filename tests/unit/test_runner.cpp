#include <gtest/gtest.h>

#include <filesystem>
#include <fstream>

#include <fcntl.h>
#include <sys/file.h>
#include <unistd.h>

#include "spice/runner.h"

namespace fs = std::filesystem;

namespace {

fs::path scratch(const std::string& name) {
    fs::path dir = fs::temp_directory_path() / ("otsh-runner-" + name + "-" + std::to_string(::getpid()));
    fs::remove_all(dir);
    fs::create_directories(dir);
    return dir;
}

void write(const fs::path& path, const std::string& text) {
    std::ofstream out(path);
    out << text;
}

std::string divider_deck(const fs::path& include, const std::string& resistor) {
    return "* divider\n.include \"" + include.string() + "\"\nv1 a 0 1.0\nr1 a b " + resistor +
           "\nr2 b 0 1k\n.control\nop\necho vb = $&v(b)\n.endc\n.end\n";
}

}  // namespace

TEST(Render, FillsFieldsAndKeepsOtherBraces) {
    std::string text = spice::render("v1 a 0 {vdd}\n.param x={{vdd*2}}\nb1 c 0 v={1+2}\n", {{"vdd", "1.8"}});
    EXPECT_EQ(text, "v1 a 0 1.8\n.param x={vdd*2}\nb1 c 0 v={1+2}\n");
}

TEST(Render, UnknownFieldFails) {
    EXPECT_THROW(spice::render("v1 a 0 {vdd}\n", {}), std::runtime_error);
}

TEST(Render, UnusedFieldFails) {
    EXPECT_THROW(spice::render("v1 a 0 1.8\n", {{"vdd", "1.8"}}), std::runtime_error);
}

TEST(ParseOutput, ReadsEchoLines) {
    std::vector<spice::Result> results;
    EXPECT_EQ(spice::parse_output("tref@0_1 = 3.16e-10\nother text\nstatus@0_1 = 0\n", "", results), "");
    ASSERT_EQ(results.size(), 2u);
    EXPECT_EQ(results[0].name, "tref@0_1");
    EXPECT_DOUBLE_EQ(results[0].value, 3.16e-10);
}

TEST(ParseOutput, NonNumericValueFails) {
    std::vector<spice::Result> results;
    EXPECT_NE(spice::parse_output("tref@0_1 = 3.16e-10x\n", "", results), "");
}

TEST(ParseOutput, ErrorOrSourceWarningFails) {
    std::vector<spice::Result> results;
    EXPECT_NE(spice::parse_output("", "Error: measure  tcq  trig(TARG) : out of interval\n", results), "");
    EXPECT_NE(spice::parse_output("", "Warning : voltage source v1 has non-increasing PWL time points.\n", results), "");
    EXPECT_NE(spice::parse_output("", "doAnalyses: TRAN:  Timestep too small\n", results), "");
}

TEST(Runner, CacheHitAndMisses) {
    fs::path dir = scratch("cache");
    fs::path include = dir / "extra.sp";
    write(include, "* nothing yet\n");
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    options.workers = 2;
    options.required = {"vb"};

    auto first = spice::run_decks({{"a", divider_deck(include, "1k")}}, options);
    ASSERT_TRUE(first[0].ok) << first[0].error;
    EXPECT_FALSE(first[0].from_cache);
    EXPECT_NEAR(first[0].get("vb"), 0.5, 1e-6);

    auto again = spice::run_decks({{"a", divider_deck(include, "1k")}}, options);
    ASSERT_TRUE(again[0].ok);
    EXPECT_TRUE(again[0].from_cache);
    EXPECT_NEAR(again[0].get("vb"), 0.5, 1e-6);

    // one character of the deck
    auto changed = spice::run_decks({{"a", divider_deck(include, "3k")}}, options);
    ASSERT_TRUE(changed[0].ok);
    EXPECT_FALSE(changed[0].from_cache);
    EXPECT_NEAR(changed[0].get("vb"), 0.25, 1e-6);

    // an included file
    write(include, "* changed\n");
    auto included = spice::run_decks({{"a", divider_deck(include, "1k")}}, options);
    ASSERT_TRUE(included[0].ok);
    EXPECT_FALSE(included[0].from_cache);
    fs::remove_all(dir);
}

TEST(Runner, MissingRequiredLineFailsAndIsNotCached) {
    fs::path dir = scratch("required");
    fs::path include = dir / "extra.sp";
    write(include, "* nothing\n");
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    options.required = {"vb", "va"};
    auto outcome = spice::run_decks({{"a", divider_deck(include, "1k")}}, options);
    EXPECT_FALSE(outcome[0].ok);
    EXPECT_NE(outcome[0].error.find("va"), std::string::npos);
    EXPECT_FALSE(fs::exists(dir / "build" / "cache") && !fs::is_empty(dir / "build" / "cache"));
    fs::remove_all(dir);
}

TEST(Runner, MissingIncludeFails) {
    fs::path dir = scratch("include");
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    auto outcome = spice::run_decks({{"a", divider_deck(dir / "absent.sp", "1k")}}, options);
    EXPECT_FALSE(outcome[0].ok);
    EXPECT_NE(outcome[0].error.find("absent.sp"), std::string::npos);
    fs::remove_all(dir);
}

TEST(Runner, NgspiceErrorFailsTheRun) {
    fs::path dir = scratch("error");
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    std::string deck = "* bad\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nmeas op x find v(nonexistent)\necho x = 1\n.endc\n.end\n";
    auto outcome = spice::run_decks({{"bad", deck}}, options);
    EXPECT_FALSE(outcome[0].ok);
    fs::remove_all(dir);
}

TEST(ParseOutput, OnlyTheEtaModelCheckWarningPasses) {
    std::vector<spice::Result> results;
    EXPECT_EQ(spice::parse_output("", "Warning: Eta0 = -0.0286127 is negative.\n", results), "");
    EXPECT_NE(spice::parse_output("", "Warning: Eta0 = -0.0286127 is negative. and more\n", results), "");
    EXPECT_NE(spice::parse_output("", "Warning: Vth0 = -0.1 is negative.\n", results), "");
}

TEST(Runner, SecondProcessOnTheSameRunFoldersFails) {
    fs::path dir = scratch("lock");
    fs::create_directories(dir / "build" / "runs");
    int held = ::open((dir / "build" / "runs" / "lock").c_str(), O_CREAT | O_RDWR, 0644);
    ASSERT_GE(held, 0);
    ASSERT_EQ(::flock(held, LOCK_EX | LOCK_NB), 0);
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    fs::path include = dir / "extra.sp";
    write(include, "* nothing\n");
    EXPECT_THROW(spice::run_decks({{"a", divider_deck(include, "1k")}}, options), std::runtime_error);
    ::close(held);
    fs::remove_all(dir);
}

TEST(Runner, PointProgressCountsMarkersAsTheyArePrinted) {
    fs::path dir = scratch("points");
    spice::RunOptions options;
    options.build_dir = (dir / "build").string();
    options.use_cache = false;
    std::vector<int> seen;
    options.point_progress = [&](int points) { seen.push_back(points); };
    std::string deck = "* points\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho status@0_0 = 0\necho other = 1\n"
                       "echo status@0_1 = 0\necho status@1_0 = 0\n.endc\n.end\n";
    auto outcome = spice::run_decks({{"points", deck}}, options);
    ASSERT_TRUE(outcome[0].ok) << outcome[0].error;
    EXPECT_EQ(seen, (std::vector<int>{1, 2, 3}));
    EXPECT_DOUBLE_EQ(outcome[0].get("other"), 1.0);
    fs::remove_all(dir);
}

// aborted analyses that the deck accounts for

namespace {

// the lines ngspice 45 prints for an aborted tran, then the deck's own line
const std::string aborted_trial =
    " Reference value :  1.99982e-09doAnalyses: TRAN:  Timestep too small; time = 2.02982e-09, timestep = 0: "
    "trouble with node \"vclock#branch\"\n"
    "\n"
    "tran simulation(s) aborted\n"
    "\n"
    "No. of Data Rows : 433\n";

std::string parse(const std::string& text, const std::string& marker, std::vector<std::string>& aborts) {
    std::vector<spice::Result> results;
    return spice::parse_output(text, text, results, marker, aborts);
}

}  // namespace

TEST(ParseOutput, AccountedAbortPassesWithItsReason) {
    std::vector<std::string> aborts;
    std::string text = "status@0_0 = 0\n" + aborted_trial + "abort@0_1 = 2.02982E-09\nstatus@0_1 = 53\n";
    EXPECT_EQ(parse(text, "abort@", aborts), "");
    ASSERT_EQ(aborts.size(), 1u);
    EXPECT_EQ(aborts[0].rfind("Timestep too small; time = 2.02982e-09", 0), 0u) << aborts[0];

    // two aborts, each with its line
    aborts.clear();
    text += aborted_trial + "abort@1_0 = 1.5E-09\n";
    EXPECT_EQ(parse(text, "abort@", aborts), "");
    EXPECT_EQ(aborts.size(), 2u);
}

TEST(ParseOutput, AbortThatNoPointAccountsForFails) {
    std::vector<std::string> aborts;
    // no marker: any abort fails the run
    EXPECT_NE(parse(aborted_trial + "abort@0_1 = 2.02982E-09\n", "", aborts), "");
    // no line after the abort
    EXPECT_NE(parse(aborted_trial + "status@0_1 = 0\n", "abort@", aborts), "");
    // one line for two aborts
    EXPECT_NE(parse(aborted_trial + aborted_trial + "abort@0_1 = 2.02982E-09\n", "abort@", aborts), "");
    // the reason without the abort, and the abort without a reason but no line
    EXPECT_NE(parse("doAnalyses: TRAN:  Timestep too small; time = 1e-9\nabort@0_1 = 1E-09\n", "abort@", aborts), "");
    EXPECT_NE(parse("tran simulation(s) aborted\n", "abort@", aborts), "");
    // an error beside an accounted abort still fails
    EXPECT_NE(parse(aborted_trial + "abort@0_1 = 2.02982E-09\nError: no such vector time\n", "abort@", aborts), "");
}

TEST(ParseOutput, GarbledAbortLinesFail) {
    std::vector<std::string> aborts;
    // a line that accounts for no abort
    EXPECT_NE(parse("abort@0_1 = 2.02982E-09\n", "abort@", aborts), "");
    // the line before the abort it would account for
    EXPECT_NE(parse("abort@0_1 = 2.02982E-09\n" + aborted_trial, "abort@", aborts), "");
    // a non-numeric time
    EXPECT_NE(parse(aborted_trial + "abort@0_1 = 2.02982E-09s\n", "abort@", aborts), "");
}
