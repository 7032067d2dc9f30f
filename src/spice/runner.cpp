#include "spice/runner.h"

#include <openssl/evp.h>
#include <fcntl.h>
#include <sys/file.h>
#include <sys/wait.h>
#include <unistd.h>

#include <atomic>
#include <chrono>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>
#include <stdexcept>
#include <thread>

#include <nlohmann/json.hpp>

namespace fs = std::filesystem;

namespace spice {

double RunOutcome::get(const std::string& name) const {
    for (const auto& r : results)
        if (r.name == name) return r.value;
    throw std::runtime_error("result '" + name + "' missing from run");
}

bool RunOutcome::has(const std::string& name) const {
    for (const auto& r : results)
        if (r.name == name) return true;
    return false;
}

std::vector<double> RunOutcome::all(const std::string& name) const {
    std::vector<double> values;
    for (const auto& r : results)
        if (r.name == name) values.push_back(r.value);
    return values;
}

std::string render(const std::string& template_text, const std::map<std::string, std::string>& fields) {
    std::string out;
    std::set<std::string> used;
    size_t i = 0;
    while (i < template_text.size()) {
        char c = template_text[i];
        if (c == '{' && i + 1 < template_text.size() && template_text[i + 1] == '{') {
            out += '{';
            i += 2;
            continue;
        }
        if (c == '}' && i + 1 < template_text.size() && template_text[i + 1] == '}') {
            out += '}';
            i += 2;
            continue;
        }
        if (c == '{') {
            size_t end = template_text.find('}', i);
            std::string name = end == std::string::npos ? "" : template_text.substr(i + 1, end - i - 1);
            bool identifier = !name.empty() && (std::isalpha((unsigned char)name[0]) || name[0] == '_');
            for (char n : name)
                if (!std::isalnum((unsigned char)n) && n != '_') identifier = false;
            if (identifier) {
                auto it = fields.find(name);
                if (it == fields.end()) throw std::runtime_error("template field {" + name + "} has no value");
                out += it->second;
                used.insert(name);
                i = end + 1;
                continue;
            }
        }
        out += c;
        ++i;
    }
    for (const auto& [name, value] : fields)
        if (!used.count(name)) throw std::runtime_error("template has no field {" + name + "}");
    return out;
}

// hashing

namespace {

std::string sha256_hex(const std::string& data) {
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr);
    static const char* hex = "0123456789abcdef";
    std::string text;
    for (unsigned int k = 0; k < length; ++k) {
        text += hex[digest[k] >> 4];
        text += hex[digest[k] & 15];
    }
    return text;
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw std::runtime_error("cannot read " + path.string());
    std::ostringstream ss;
    ss << in.rdbuf();
    return ss.str();
}

// .include, .inc and .lib lines with a file name
std::vector<std::string> included_files(const std::string& text) {
    static const std::regex line(R"re(^\s*\.(include|inc|lib)\s+("([^"]+)"|'([^']+)'|(\S+)))re",
                                 std::regex::icase | std::regex::multiline);
    std::vector<std::string> names;
    std::istringstream in(text);
    std::string row;
    while (std::getline(in, row)) {
        std::smatch m;
        if (std::regex_search(row, m, line)) {
            std::string name = m[3].matched ? m[3].str() : m[4].matched ? m[4].str() : m[5].str();
            // a .lib line inside a library file names a section, not a file
            if (std::tolower((unsigned char)m[1].str()[0]) == 'l' && !m[3].matched && !m[4].matched &&
                row.find(' ', row.find(name) + name.size()) == std::string::npos)
                continue;
            names.push_back(name);
        }
    }
    return names;
}

std::mutex hash_mutex;
std::map<std::string, std::string> file_hashes;

void hash_includes(const std::string& text, const fs::path& folder, std::set<std::string>& seen,
                   std::string& accumulated) {
    for (const auto& name : included_files(text)) {
        fs::path path = fs::path(name).is_absolute() ? fs::path(name) : folder / name;
        std::error_code ec;
        fs::path canonical = fs::weakly_canonical(path, ec);
        std::string key = canonical.string();
        if (seen.count(key)) continue;
        seen.insert(key);
        if (!fs::exists(canonical)) throw std::runtime_error("included file missing: " + key);
        std::string content = read_text(canonical);
        // a file's digest is kept while its size and time stay
        std::string stamp = key + "|" + std::to_string(fs::file_size(canonical)) + "|" +
                            std::to_string(fs::last_write_time(canonical).time_since_epoch().count());
        std::string digest;
        {
            std::lock_guard<std::mutex> lock(hash_mutex);
            auto it = file_hashes.find(stamp);
            if (it != file_hashes.end()) digest = it->second;
        }
        if (digest.empty()) {
            digest = sha256_hex(content);
            std::lock_guard<std::mutex> lock(hash_mutex);
            file_hashes[stamp] = digest;
        }
        accumulated += key + " " + digest + "\n";
        hash_includes(content, canonical.parent_path(), seen, accumulated);
    }
}

}  // namespace

std::string cache_key(const std::string& deck_text, const std::string& ngspice_version) {
    std::set<std::string> seen;
    std::string accumulated = "deck " + sha256_hex(deck_text) + "\n";
    hash_includes(deck_text, fs::current_path(), seen, accumulated);
    accumulated += "ngspice " + ngspice_version + "\n";
    return sha256_hex(accumulated);
}

std::string ngspice_version(const std::string& ngspice) {
    std::string command = ngspice + " --version 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot run " + ngspice);
    std::string text;
    char buffer[256];
    while (fgets(buffer, sizeof buffer, pipe)) text += buffer;
    int status = pclose(pipe);
    std::smatch m;
    static const std::regex version(R"(ngspice-(\S+))");
    if (status != 0 || !std::regex_search(text, m, version))
        throw std::runtime_error("cannot read the ngspice version from '" + command + "'");
    return m[1].str();
}

// output parsing

std::string parse_output(const std::string& stdout_text, const std::string& log_text,
                         std::vector<Result>& results) {
    std::vector<std::string> aborts;
    return parse_output(stdout_text, log_text, results, "", aborts);
}

namespace {

const std::regex& echo_line() {
    static const std::regex line(R"(^\s*([A-Za-z_][A-Za-z0-9_@.,]*)\s*=\s*(\S+)\s*$)");
    return line;
}

std::string lowered(const std::string& text) {
    std::string lower;
    for (char c : text) lower += (char)std::tolower((unsigned char)c);
    return lower;
}

}  // namespace

std::string parse_output(const std::string& stdout_text, const std::string& log_text,
                         std::vector<Result>& results, const std::string& abort_marker,
                         std::vector<std::string>& aborts) {
    std::istringstream in(stdout_text);
    std::string row;
    while (std::getline(in, row)) {
        std::smatch m;
        if (!std::regex_match(row, m, echo_line())) continue;
        std::string text = m[2].str();
        char* end = nullptr;
        double value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || !std::isfinite(value))
            return "non-numeric value in line '" + row + "'";
        results.push_back({m[1].str(), value});
    }
    // BSIM4's parameter check prints this at the ff and ss corners for every new bias; it is
    // about the model card, not the circuit, and it is the only warning let through
    static const std::regex model_check(R"(^Warning: Eta0 = -?[0-9.eE+-]+ is negative\.\s*$)");
    bool accounting = !abort_marker.empty();
    // an abort's reason comes on the line before "simulation(s) aborted", and the deck's
    // accounting line after it
    std::string reason;
    bool unaccounted = false;
    std::istringstream log(log_text);
    while (std::getline(log, row)) {
        std::string lower = lowered(row);
        if (lower.find("error") != std::string::npos) return "ngspice error: " + row;
        size_t small = lower.find("timestep too small");
        if (small != std::string::npos) {
            if (!accounting) return "ngspice: " + row;
            if (!reason.empty()) return "ngspice: two abort reasons for one abort: " + row;
            reason = row.substr(small);
            continue;
        }
        if (lower.find("simulation(s) aborted") != std::string::npos) {
            if (!accounting) return "ngspice: " + row;
            if (unaccounted) return "ngspice: an aborted analysis that the deck does not account for";
            aborts.push_back(reason.empty() ? row : reason);
            reason.clear();
            unaccounted = true;
            continue;
        }
        if (lower.find("warning") != std::string::npos && !std::regex_match(row, model_check))
            return "ngspice warning: " + row;
        std::smatch m;
        if (accounting && std::regex_match(row, m, echo_line()) && m[1].str().rfind(abort_marker, 0) == 0) {
            if (!unaccounted) return "line '" + row + "' accounts for no aborted analysis";
            unaccounted = false;
        }
    }
    if (unaccounted) return "ngspice: an aborted analysis that the deck does not account for";
    if (!reason.empty()) return "ngspice: " + reason + " with no aborted analysis after it";
    return "";
}

// pool

namespace {

nlohmann::json to_json(const RunOutcome& outcome) {
    nlohmann::json record;
    record["results"] = nlohmann::json::array();
    for (const auto& r : outcome.results) record["results"].push_back({r.name, r.value});
    record["aborts"] = outcome.aborts;
    return record;
}

bool from_cache(const fs::path& file, RunOutcome& outcome) {
    if (!fs::exists(file)) return false;
    auto record = nlohmann::json::parse(read_text(file));
    outcome.results.clear();
    for (const auto& item : record.at("results"))
        outcome.results.push_back({item.at(0).get<std::string>(), item.at(1).get<double>()});
    outcome.aborts.clear();
    if (record.contains("aborts"))
        for (const auto& reason : record.at("aborts")) outcome.aborts.push_back(reason.get<std::string>());
    outcome.ok = true;
    outcome.from_cache = true;
    return true;
}

// runs ngspice in folder, copies its output to ngspice.out line by line and counts the
// point markers as they come; returns the exit status as std::system does
int run_ngspice(const fs::path& folder, const RunOptions& options, const std::function<void()>& on_point) {
    // line buffering, so that each point is seen when it is printed
    static const bool stdbuf = std::system("command -v stdbuf > /dev/null 2>&1") == 0;
    std::string command = "cd '" + folder.string() + "' && " + (stdbuf ? "stdbuf -oL " : "") + options.ngspice +
                          " -b deck.sp 2>&1 < /dev/null";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) return -1;
    std::ofstream out(folder / "ngspice.out", std::ios::binary);
    std::string line;
    char buffer[4096];
    while (fgets(buffer, sizeof buffer, pipe)) {
        out << buffer;
        line += buffer;
        if (line.empty() || line.back() != '\n') continue;
        if (!options.point_marker.empty() && line.compare(0, options.point_marker.size(), options.point_marker) == 0 &&
            on_point)
            on_point();
        line.clear();
    }
    out.close();
    return pclose(pipe);
}

RunOutcome run_one(const Deck& deck, const RunOptions& options, const std::string& version,
                   const fs::path& folder, const std::function<void()>& on_point) {
    RunOutcome outcome;
    std::string key;
    try {
        key = cache_key(deck.text, version);
    } catch (const std::exception& e) {
        outcome.error = deck.label + ": " + e.what();
        return outcome;
    }
    fs::path cache_dir = fs::path(options.build_dir) / "cache";
    fs::path cached = cache_dir / (key + ".json");
    if (options.use_cache && from_cache(cached, outcome)) return outcome;

    fs::create_directories(folder);
    fs::path deck_path = folder / "deck.sp";
    fs::path out_path = folder / "ngspice.out";
    {
        std::ofstream out(deck_path);
        out << deck.text;
    }
    auto start = std::chrono::steady_clock::now();
    int status = run_ngspice(folder, options, on_point);
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    outcome.log_path = out_path.string();
    std::string output = fs::exists(out_path) ? read_text(out_path) : "";
    if (status != 0 || !WIFEXITED(status) || WEXITSTATUS(status) != 0) {
        outcome.error = deck.label + ": ngspice exited with status " +
                        std::to_string(WIFEXITED(status) ? WEXITSTATUS(status) : -1) + " (" +
                        out_path.string() + ")";
        return outcome;
    }
    std::string problem = parse_output(output, output, outcome.results, deck.abort_marker, outcome.aborts);
    if (problem.empty())
        for (const auto& name : options.required)
            if (!outcome.has(name)) problem = "line '" + name + "' missing";
    if (!problem.empty()) {
        outcome.error = deck.label + ": " + problem + " (" + out_path.string() + ")";
        outcome.results.clear();
        outcome.aborts.clear();
        return outcome;
    }
    outcome.ok = true;
    if (options.use_cache) {
        fs::create_directories(cache_dir);
        fs::path temporary = cache_dir / (key + ".json.tmp-" + folder.filename().string());
        {
            std::ofstream out(temporary);
            out << to_json(outcome).dump();
        }
        fs::rename(temporary, cached);
    }
    return outcome;
}

}  // namespace

std::vector<RunOutcome> run_decks(const std::vector<Deck>& decks, const RunOptions& options,
                                  const std::function<void(int, int, int)>& progress) {
    std::vector<RunOutcome> outcomes(decks.size());
    if (decks.empty()) return outcomes;

    // the worker folders belong to one process at a time
    fs::create_directories(fs::path(options.build_dir) / "runs");
    std::string lock_path = (fs::path(options.build_dir) / "runs" / "lock").string();
    int lock = ::open(lock_path.c_str(), O_CREAT | O_RDWR, 0644);
    if (lock < 0 || ::flock(lock, LOCK_EX | LOCK_NB) != 0) {
        if (lock >= 0) ::close(lock);
        throw std::runtime_error("another ot-setuphold run is using " + (fs::path(options.build_dir) / "runs").string());
    }
    struct Unlock {
        int fd;
        ~Unlock() { ::flock(fd, LOCK_UN); ::close(fd); }
    } unlock{lock};
    std::string version = ngspice_version(options.ngspice);
    std::atomic<size_t> next{0};
    std::atomic<int> done{0}, cached{0}, points{0};
    std::mutex report;
    auto on_point = [&]() {
        int count = ++points;
        if (options.point_progress) {
            std::lock_guard<std::mutex> lock(report);
            options.point_progress(count);
        }
    };
    int workers = std::max(1, std::min<int>(options.workers, (int)decks.size()));
    auto work = [&](int worker) {
        fs::path folder = fs::path(options.build_dir) / "runs" / ("worker-" + std::to_string(worker));
        for (size_t k = next++; k < decks.size(); k = next++) {
            outcomes[k] = run_one(decks[k], options, version, folder, on_point);
            int finished = ++done;
            int from = outcomes[k].from_cache ? ++cached : cached.load();
            if (progress) {
                std::lock_guard<std::mutex> lock(report);
                progress(finished, (int)decks.size(), from);
            }
        }
    };
    std::vector<std::thread> threads;
    for (int w = 0; w < workers; ++w) threads.emplace_back(work, w);
    for (auto& t : threads) t.join();
    return outcomes;
}

}  // namespace spice
