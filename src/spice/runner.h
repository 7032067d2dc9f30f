#pragma once
#include <functional>
#include <map>
#include <string>
#include <vector>

namespace spice {

// one echoed result line: "name = value"
struct Result {
    std::string name;
    double value = 0.0;
};

struct Deck {
    std::string label;  // CELL/CORNER/PIN/EDGE, for progress and errors
    std::string text;   // rendered deck
    // Echoed lines whose names start with this account for aborted analyses, one each; empty
    // when the deck accounts for none, so that any abort fails the run.
    std::string abort_marker = "";
};

struct RunOutcome {
    bool ok = false;
    bool from_cache = false;
    std::string error;             // why the run failed
    std::vector<Result> results;   // in printed order
    std::vector<std::string> aborts;  // ngspice's reason for each accounted abort, in order
    std::string log_path;          // ngspice log of the run, when it ran
    double seconds = 0;            // wall time of the ngspice run; 0 from the cache

    // first value of a name; throws when it is missing
    double get(const std::string& name) const;
    bool has(const std::string& name) const;
    std::vector<double> all(const std::string& name) const;
};

struct RunOptions {
    std::string build_dir = "build";   // holds runs/worker-N and cache/
    int workers = 2;
    std::string ngspice = "ngspice";
    bool use_cache = true;
    std::vector<std::string> required;  // names that every successful run must print
    // a printed line that starts with this marks one finished table point; point_progress is
    // called with the number of such lines seen so far in this call, as they are printed
    std::string point_marker = "status@";
    std::function<void(int)> point_progress;
};

// Run decks with a pool of workers, each in its own run folder, through the cache.
// A missing required line, a non-numeric value, a non-zero exit, or an error or source
// warning in the log fails the run. progress(done, total, from_cache) is called after each deck.
std::vector<RunOutcome> run_decks(const std::vector<Deck>& decks, const RunOptions& options,
                                  const std::function<void(int, int, int)>& progress = {});

// Parse ngspice output into results; returns an error message or "" when clean.
std::string parse_output(const std::string& stdout_text, const std::string& log_text,
                         std::vector<Result>& results);

// The same, letting through aborted analyses that the deck accounts for: each "simulation(s)
// aborted" must be followed, before the next one and before the end, by exactly one echoed line
// whose name starts with abort_marker. The reason line before each abort (such as "Timestep too
// small") goes to aborts. An empty marker lets no abort through.
std::string parse_output(const std::string& stdout_text, const std::string& log_text,
                         std::vector<Result>& results, const std::string& abort_marker,
                         std::vector<std::string>& aborts);

// Fill {name} fields of a template; an unknown or unused field is an error.
std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields);

// SHA-256 of the deck text, every file it includes (recursively) and the ngspice version.
std::string cache_key(const std::string& deck_text, const std::string& ngspice_version);

std::string ngspice_version(const std::string& ngspice);

}  // namespace spice
