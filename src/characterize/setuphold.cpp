#include "characterize/setuphold.h"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <set>
#include <sstream>
#include <stdexcept>

#include "characterize/subckt.h"

namespace otsh {

namespace {

std::string number(double x) {
    char text[64];
    std::snprintf(text, sizeof text, "%.9g", x);
    return text;
}

// Values of a compose list. compose reads "0 -1e-09" as one difference, so a negative value is
// put in parentheses, and ngspice cannot index a vector of length one, so a single value is
// written twice.
std::string join(const std::vector<double>& values) {
    auto item = [](double x) { return x < 0 ? "(" + number(x) + ")" : number(x); };
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? " " : "") + item(values[k]);
    if (values.size() == 1) text += " " + item(values[0]);
    return text;
}

// written twice when single, as above
std::string join(const std::vector<int>& values) {
    std::string text;
    for (size_t k = 0; k < values.size(); ++k) text += (k ? " " : "") + std::to_string(values[k]);
    if (values.size() == 1) text += " " + std::to_string(values[0]);
    return text;
}

std::string read_text(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw std::runtime_error("cannot read " + path);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

std::string lower(std::string text) {
    for (char& c : text) c = (char)std::tolower((unsigned char)c);
    return text;
}

double ramp_scale(const Thresholds& t, Edge edge) {
    double lower_pct = edge == Edge::rise ? t.slew_lower_rise : t.slew_lower_fall;
    double upper_pct = edge == Edge::rise ? t.slew_upper_rise : t.slew_upper_fall;
    if (!(upper_pct > lower_pct) || lower_pct < 0 || upper_pct > 100)
        throw std::runtime_error("slew thresholds " + number(lower_pct) + " and " + number(upper_pct) +
                                 " % do not define a ramp");
    if (!(t.slew_derate > 0)) throw std::runtime_error("slew_derate_from_library " + number(t.slew_derate) + " is not positive");
    // a table slew times the derate is the time between the slew thresholds
    return t.slew_derate * 100.0 / (upper_pct - lower_pct);
}

// share of a full ramp at which an input edge crosses its threshold
double input_fraction(const Thresholds& t, Edge edge) {
    double pct = edge == Edge::rise ? t.input_rise : t.input_fall;
    if (!(pct > 0 && pct < 100)) throw std::runtime_error("input threshold " + number(pct) + " % is out of range");
    return edge == Edge::rise ? pct / 100 : 1 - pct / 100;
}

double output_threshold(const Thresholds& t, Edge edge) {
    double pct = edge == Edge::rise ? t.output_rise : t.output_fall;
    if (!(pct > 0 && pct < 100)) throw std::runtime_error("output threshold " + number(pct) + " % is out of range");
    return pct / 100;
}

// ", side state D1_SCD0 of D&!SCD|!D&SCD" for a race under a condition, else ""
std::string side_state_text(const Race& race) {
    return race.state.empty() ? "" : ", side state " + race.state + " of " + race.when;
}

std::string indented(const std::vector<std::string>& lines, const std::string& indent) {
    std::string text;
    for (const auto& line : lines) text += indent + line + "\n";
    return text;
}

// shared by both switching rules; reference names the vector the delay is taken from
std::string judge_switches(const std::string& title, const std::string& reference, double vdd, int old_level,
                           const Thresholds& thresholds, double glitch, const std::string& indent) {
    if (!(glitch > 0 && glitch < 0.5)) throw std::runtime_error("glitch share " + number(glitch) + " is out of range");
    Edge edge = old_level == 0 ? Edge::rise : Edge::fall;
    double threshold = output_threshold(thresholds, edge) * vdd;
    std::string crossing = edge == Edge::rise ? "rise" : "fall";
    std::string before = edge == Edge::rise ? " < " : " > ";
    std::string after = edge == Edge::rise ? " > " : " < ";
    // The output must end within glitch of the swing from its new rail, not merely past the
    // threshold. The window runs at least half a t_ref past an accepted crossing (a flop's end
    // searches) and otherwise 1.9 t_ref, far longer than the output's own transition, so an
    // output still short of that band has not resolved.
    double settled = edge == Edge::rise ? vdd * (1 - glitch) : vdd * glitch;
    return indented({
                        "* " + title,
                        "let pass = 0",
                        "let delay = 0",
                        "meas tran judge_start find v(output) at=$&race_start > /dev/null",
                        "let judge_end = v(output)[length(v(output)) - 1]",
                        "if judge_start" + before + number(threshold) + " and judge_end" + after + number(settled),
                        "  meas tran judge_first when v(output)=" + number(threshold) + " " + crossing +
                            "=1 td=$&race_start > /dev/null",
                        "  meas tran judge_last when v(output)=" + number(threshold) + " " + crossing +
                            "=last td=$&race_start > /dev/null",
                        "  let delay = judge_first - " + reference,
                        "  if judge_last = judge_first and delay <= delay_limit",
                        "    let pass = 1",
                        "  end",
                        "end",
                    },
                    indent);
}

}  // namespace

Point parse_point(const std::string& text) {
    Point point;
    char extra = 0;
    if (std::sscanf(text.c_str(), "%d,%d%c", &point.row, &point.col, &extra) != 2 || point.row < 0 || point.col < 0)
        throw std::runtime_error("table point \"" + text + "\" is not i,j");
    return point;
}

std::vector<Point> table_contour_points(const Grid& grid) {
    int rows = (int)grid.clock_slews.size(), cols = (int)grid.data_slews.size();
    if (rows == 0 || cols == 0) throw std::runtime_error("contour points of an empty grid");
    std::vector<Point> points;
    for (Point p : {Point{0, 0}, Point{0, cols - 1}, Point{rows / 2, cols / 2}, Point{rows - 1, 0},
                    Point{rows - 1, cols - 1}}) {
        bool seen = false;
        for (const auto& q : points) seen = seen || (q.row == p.row && q.col == p.col);
        if (!seen) points.push_back(p);
    }
    std::sort(points.begin(), points.end(),
              [](const Point& a, const Point& b) { return a.row != b.row ? a.row < b.row : a.col < b.col; });
    return points;
}

bool is_contour_point(const Grid& grid, const Point& point) {
    for (const auto& p : table_contour_points(grid))
        if (p.row == point.row && p.col == point.col) return true;
    return false;
}

bool traces_contour(const Grid& grid, const Point& point, const SearchScope& scope) {
    if (!scope.contours) return false;
    if (scope.contours_at_middle_only)
        return point.row == (int)grid.clock_slews.size() / 2 && point.col == (int)grid.data_slews.size() / 2;
    return is_contour_point(grid, point);
}

bool runs_knee(const Grid& grid, const Point& point, const SearchScope& scope) {
    if (!scope.knee) return false;
    if (scope.knee_at_every_point) return true;
    // without contours the knee keeps to the table's contour points
    return scope.contours ? traces_contour(grid, point, scope) : is_contour_point(grid, point);
}

std::string status_text(int status) {
    static const std::map<int, std::string> searches = {
        {1, "t_ref"},        {2, "setup_end"},
        {3, "hold_end"},     {4, "knee"},
        {5, "contour with hold fixed"}, {6, "contour with setup fixed"},
        {7, "replay"},
    };
    if (status == 0) return "all found";
    auto search = searches.find(status / 10);
    if (search == searches.end()) return "unknown status " + std::to_string(status);
    switch (status % 10) {
        case 1:
            if (status == 11) return "t_ref: the output did not switch and settle in the reference trial";
            if (status == 71) return "replay: the output did not switch and settle";
            return search->second + ": no bracket within the allowed doublings";
        case 2:
            return search->second + ": the low end passes and the high end fails";
        case 3:
            return search->second + ": the simulation stopped before its end";
        case 4:
            return search->second + ": the history before the race did not store the old value";
        default:
            return "unknown status " + std::to_string(status);
    }
}

std::string judge_flop_switches(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                                const std::string& indent) {
    return judge_switches("output switches (flop)", "t_clock", vdd, old_level, thresholds, glitch, indent);
}

std::string judge_latch_switches(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                                 const std::string& indent) {
    return judge_switches("output switches (latch)", "t_lead", vdd, old_level, thresholds, glitch, indent);
}

std::string judge_latch(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                        const std::string& indent) {
    std::string switches = judge_latch_switches(vdd, old_level, thresholds, glitch, "  ");
    double new_volts = old_level ? 0 : vdd;
    double threshold = output_threshold(thresholds, old_level ? Edge::fall : Edge::rise) * vdd;
    std::string right_side = old_level ? " < " : " > ";
    // Q's arrival is its first time point from race_start on within glitch of the new level;
    // where it never arrives the sum is time plus 1 s, past any trial's end. The window opens at the later of
    // the arrival and the closing ramp's start, so Q's own switching is never counted. An
    // output that never arrives fails, and its excursion is taken from the closing ramp on.
    std::vector<std::string> lines = {
        "* output switches (latch)",
        "let delay = 0",
        "let excursion = 0",
        "let pass_delay = 1",
        "if check_delay = 1",
    };
    std::istringstream in(switches);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    std::vector<std::string> rest = {
        "  let pass_delay = pass",
        "end",
        "let pass_excursion = 1",
        "if check_excursion = 1",
        "  let pass_excursion = 0",
        "  let judge_distance = abs(v(output) - " + number(new_volts) + ") / " + number(vdd),
        "  let judge_arrival = vecmin(time + (judge_distance gt " + number(glitch) + ") + (time lt race_start))",
        "  let judge_from = clock_start",
        "  if judge_arrival < 1",
        "    let judge_from = (clock_start + judge_arrival + abs(clock_start - judge_arrival)) / 2",
        "  end",
        "  let excursion = vecmax(judge_distance * (time ge judge_from))",
        "  let judge_end = v(output)[length(v(output)) - 1]",
        "  if judge_arrival < 1 and excursion <= " + number(glitch) + " and judge_end" + right_side +
            number(threshold),
        "    let pass_excursion = 1",
        "  end",
        "end",
        "let pass = 0",
        "if pass_delay = 1 and pass_excursion = 1",
        "  let pass = 1",
        "end",
    };
    lines.insert(lines.end(), rest.begin(), rest.end());
    return indented(lines, indent);
}

std::string judge_output_holds(double vdd, int old_level, const Thresholds& thresholds, double glitch,
                               const std::string& indent) {
    if (!(glitch > 0 && glitch < 1)) throw std::runtime_error("glitch share " + number(glitch) + " is out of range");
    double old_volts = old_level ? vdd : 0;
    // The final level is checked apart, because a glitch share of a half or more would pass
    // an output that ends on the wrong side on its excursion alone.
    double threshold = output_threshold(thresholds, old_level ? Edge::fall : Edge::rise) * vdd;
    std::string right_side = old_level ? " > " : " < ";
    return indented({
                        "* output holds",
                        "let pass = 0",
                        "let delay = 0",
                        "let judge_excursion = vecmax(abs(v(output) - " + number(old_volts) + ") * (time ge race_start))",
                        "let judge_end = v(output)[length(v(output)) - 1]",
                        "if judge_excursion <= " + number(glitch * vdd) + " and judge_end" + right_side +
                            number(threshold),
                        "  let pass = 1",
                        "end",
                    },
                    indent);
}

std::string ample_lead(const Race& race, const Criteria& criteria, const std::string& indent) {
    bool latch = race.outcome == Outcome::latch_switches;
    if (latch && race.select) throw std::runtime_error(race.label() + ": a latch's pin cannot be a select pin");
    std::vector<std::string> lines;
    std::string from, wait;
    if (latch) {
        lines = {
            "* A latch with setup ample is open from race_start, and D's leading ramp starts there. The",
            "* closing and return ramps wait three t_ref after that ramp ends. Q crosses its threshold",
            "* within t_ref of D's threshold and its own edge into the bench load is far shorter than",
            "* t_ref, so Q is at its new level before either ramp starts.",
        };
        from = "race_start";
        wait = "3 * t_ref";
    } else {
        double lead = race.select ? criteria.select_lead : criteria.input_lead;
        if (!(lead > 0)) throw std::runtime_error(std::string(race.select ? "select_lead" : "input_lead") + " must be positive");
        lines = {
            "* A flop's pin with setup ample switches by a real edge after the storing edge: its",
            "* leading ramp starts at pin_free at the earliest and ends " +
                std::string(race.select ? "select_lead" : "input_lead") + " (" + number(lead * 1e9) +
                " ns) before the clock's",
            "* ramp starts, or earlier where race_start is later. An output-holds race's reference",
            "* trial keeps the pin at its old level and has no edge.",
        };
        from = "pin_free";
        wait = number(lead);
    }
    std::vector<std::string> code = {
        "if setup_ample = 1 and (search <> 1 or output_holds = 0)",
        "  let quiet_start = " + from + " + lead_ramp + " + wait,
        "  if quiet_start < race_start",
        "    let quiet_start = race_start",
        "  end",
        "  let t_clock = quiet_start + (clock_fraction * clock_ramp + return_fraction * return_ramp - hold + "
        "abs(clock_fraction * clock_ramp - return_fraction * return_ramp + hold)) / 2",
        "  if hold_ample = 1",
        "    let t_clock = quiet_start + clock_fraction * clock_ramp",
        "  end",
        "  let setup = t_clock - quiet_start + " + wait + " + lead_ramp - lead_fraction * lead_ramp",
        "end",
    };
    lines.insert(lines.end(), code.begin(), code.end());
    std::string text = indented(lines, indent);
    return text.substr(0, text.size() - 1);  // the template's line ends it
}

std::vector<HistoryEdge> history_edges(const Race& race, const Criteria& criteria) {
    std::vector<HistoryEdge> edges;
    auto lead_of = [&](const std::string& name) {
        double lead = race.selects.count(name) ? criteria.select_lead : criteria.input_lead;
        if (!(lead > 0)) throw std::runtime_error(race.label() + ": the lead of " + name + " must be positive");
        return lead;
    };
    for (const auto& [name, level] : race.storing) {
        int race_level;
        if (name == race.pin)
            race_level = race.data_edge == Edge::fall ? 1 : 0;
        else if (race.side.count(name))
            race_level = race.side.at(name);
        else
            throw std::runtime_error(race.label() + ": " + name + " has a storing level but no level in the race");
        if (level != 0 && level != 1) throw std::runtime_error(race.label() + ": storing level of " + name + " is not 0 or 1");
        if (level == race_level) continue;
        edges.push_back({name, level, race_level, lead_of(name)});
    }
    // the constrained pin's own edge comes first: every side pin's edge starts once it has ended
    std::stable_partition(edges.begin(), edges.end(), [&](const HistoryEdge& e) { return e.pin == race.pin; });
    return edges;
}

std::string history_check(double vdd, int old_level, double glitch, const std::string& indent) {
    if (!(glitch > 0 && glitch < 0.5)) throw std::runtime_error("glitch share " + number(glitch) + " is out of range");
    double old_volts = old_level ? vdd : 0;
    return indented({
                        "* the history stored the old value: from the clock's return to race_start the",
                        "* output stays within glitch of its old level",
                        "let history_distance = vecmax(abs(v(output) - " + number(old_volts) +
                            ") * (time ge back_end) * (time le race_start))",
                        "let history_stored = 0",
                        "if history_distance <= " + number(glitch * vdd),
                        "  let history_stored = 1",
                        "end",
                    },
                    indent);
}

std::string abort_check(const std::string& indent) {
    return indented({
                        "* stopped early: ngspice's own status, or a last time point short of the end",
                        "let aborted = 0",
                        "if $sim_status <> 0",
                        "  let aborted = 1",
                        "end",
                        "let trial_end = time[length(time) - 1]",
                        "if trial_end < t_stop - abort_slack",
                        "  let aborted = 1",
                        "end",
                    },
                    indent);
}

std::string judge_of(const Race& race, double vdd, const Thresholds& thresholds, double glitch,
                     const std::string& indent) {
    switch (race.outcome) {
        case Outcome::flop_switches:
            return judge_flop_switches(vdd, race.output_old, thresholds, glitch, indent);
        case Outcome::latch_switches:
            return judge_latch(vdd, race.output_old, thresholds, glitch, indent);
        case Outcome::output_holds: {
            // the reference trial times the switch of a lost race, every other trial is judged
            // on the output holding
            std::string lost = judge_switches("reference of an output that holds: the switch of a lost race", "t_clock",
                                              vdd, race.output_old, thresholds, glitch, indent + "  ");
            return indent + "if search = 1\n" + lost + indent + "else\n" +
                   judge_output_holds(vdd, race.output_old, thresholds, glitch, indent + "  ") + indent + "end\n";
        }
    }
    throw std::logic_error("unknown outcome");
}

namespace {

struct Plan {
    std::vector<int> search, k;
};

// t_ref and the ends first, then the knee, then the contour searches, which run at contour
// points only and so come last
Plan search_plan(int contour_points, const SearchScope& scope) {
    if (contour_points < 0) throw std::runtime_error("contour_points is negative");
    if (scope.contours && !scope.knee && contour_points > 0)
        throw std::runtime_error("contour searches need the knee, which seeds them");
    Plan plan;
    for (int s : {1, 2, 3, 4}) {
        if (s == 4 && !scope.knee) continue;
        plan.search.push_back(s);
        plan.k.push_back(0);
    }
    if (scope.contours)
        for (int s : {5, 6})
            for (int k = 1; k <= contour_points; ++k) {
                plan.search.push_back(s);
                plan.k.push_back(k);
            }
    return plan;
}

int core_count(const Plan& plan) {
    int count = 0;
    for (int s : plan.search) count += s == 5 || s == 6 ? 0 : 1;
    return count;
}

std::map<std::string, std::string> deck_fields(const Race& race, const Corner& corner, const BenchOptions& options,
                                               const std::vector<double>& clock_slews,
                                               const std::vector<double>& data_slews,
                                               const std::vector<Point>& points, const Plan& plan,
                                               const std::string& title) {
    double vdd = corner.vdd;
    if (!(vdd > 0)) throw std::runtime_error(corner.name + ": supply " + number(vdd) + " V");
    const Criteria& criteria = options.criteria;
    if (criteria.max_doublings < 0 || !(criteria.resolution > 0) || !(criteria.pushout > 0))
        throw std::runtime_error("criteria out of range (resolution, pushout, max_doublings)");

    std::vector<std::string> ports = options.ports.empty() ? subckt_ports(options.netlist, race.cell) : options.ports;
    std::set<std::string> port_names(ports.begin(), ports.end());
    bool latch = race.outcome == Outcome::latch_switches;
    if (!port_names.count(race.clock)) {
        std::string list;
        for (const auto& port : ports) list += " " + port;
        throw std::runtime_error(race.cell + ": the " + (latch ? "enable" : "clock") + " names pin " + race.clock +
                                 ", which is not a port of the cell's netlist (ports:" + list + ")");
    }
    std::set<std::string> outputs(race.outputs.begin(), race.outputs.end());
    std::vector<HistoryEdge> edges = history_edges(race, criteria);
    std::map<std::string, const HistoryEdge*> side_edges;
    const HistoryEdge* own_edge = nullptr;
    for (const auto& edge : edges) {
        if (edge.pin == race.pin)
            own_edge = &edge;
        else
            side_edges[edge.pin] = &edge;
    }
    std::string instance = "xdut";
    std::string side_sources, loads;
    std::set<std::string> connected;
    for (const auto& port : ports) {
        std::string node;
        if (port == "VPWR" || port == "VPB")
            node = "vpwr";
        else if (port == "VGND" || port == "VNB")
            node = "vgnd";
        else if (port == race.clock)
            node = "clock";
        else if (port == race.pin)
            node = "data";
        else if (port == race.output)
            node = "output";
        else if (outputs.count(port))
            node = "load_" + lower(port);
        else if (race.side.count(port)) {
            node = "side_" + lower(port);
            if (side_edges.count(port)) {
                // a history edge: the level at the storing edge, given its ramp for each point
                std::string from = number(side_edges.at(port)->from ? vdd : 0);
                side_sources += "vside_" + lower(port) + " " + node + " 0 pwl(0 " + from + " 1p " + from + " 2p " + from + ")\n";
            } else
                side_sources += "vside_" + lower(port) + " " + node + " 0 " + number(race.side.at(port) ? vdd : 0) + "\n";
        } else
            throw std::runtime_error(race.cell + ": port " + port + " is neither a supply, the clock, " + race.pin +
                                     ", an output nor a side pin with a level");
        connected.insert(port);
        instance += " " + node;
    }
    instance += " " + race.cell;
    for (const auto& name : {race.clock, race.pin, race.output})
        if (!connected.count(name)) throw std::runtime_error(race.cell + ": no port " + name + " in the netlist");
    loads += "cload output 0 " + number(options.load) + "\n";
    for (const auto& out : race.outputs)
        if (out != race.output) loads += "cload_" + lower(out) + " load_" + lower(out) + " 0 " + number(options.load) + "\n";
    for (const auto& [pin, level] : race.side)
        if (!connected.count(pin)) throw std::runtime_error(race.cell + ": side pin " + pin + " is not a port");

    for (const auto& [pin, edge] : side_edges)
        if (!connected.count(pin)) throw std::runtime_error(race.cell + ": history edge of " + pin + ", which is not a port");

    // The history edges of each point, each a ramp of the data slew. The constrained pin's own
    // edge, which runs in vhistory in series with the race's ramps from the difference of its
    // storing and old levels to 0, starts first, at edges_from; each side pin's edge starts once
    // it has ended (side_from), so that a select pin that holds the stored value is at its race
    // level while the data pins move. race_start and pin_free, where an ample leading edge starts
    // at the earliest, come each edge's lead after its ramp ends at the earliest.
    const Thresholds& th = options.thresholds;
    std::vector<std::string> history;
    if (own_edge) history.push_back("let side_from = edges_from");
    for (const auto& edge : edges) {
        bool own = &edge == own_edge;
        double scale = ramp_scale(th, edge.to ? Edge::rise : Edge::fall);
        double from = own ? (edge.from - edge.to) * vdd : edge.from * vdd;
        double to = own ? 0 : edge.to * vdd;
        std::string source = own ? "vhistory" : "vside_" + lower(edge.pin);
        std::string start = own ? "edges_from" : own_edge ? "side_from" : "edges_from";
        std::string settled = start + " + history_ramp + " + number(edge.lead);
        history.push_back("* " + edge.pin + " from " + std::to_string(edge.from) + " to " + std::to_string(edge.to) +
                          (own ? ", the constrained pin's own edge, first"
                               : own_edge ? ", a side pin's edge, once the constrained pin's own edge has ended"
                                          : ", a side pin's edge"));
        history.push_back("let history_ramp = data_slew * " + number(scale));
        history.push_back("let history_corners[1] = " + number(from));
        history.push_back("let history_corners[2] = " + start);
        history.push_back("let history_corners[3] = " + number(from));
        history.push_back("let history_corners[4] = " + start + " + history_ramp");
        history.push_back("let history_corners[5] = " + number(to));
        history.push_back("alter @" + source + "[pwl] = history_corners");
        history.push_back("if race_start < " + settled);
        history.push_back("  let race_start = " + settled);
        history.push_back("end");
        history.push_back("if pin_free < " + settled);
        history.push_back("  let pin_free = " + settled);
        history.push_back("end");
        if (own) history.push_back("let side_from = edges_from + history_ramp");
    }
    std::string history_text = history.empty() ? "  * no input changes level after the storing edge\n"
                                                : indented(history, "  ");
    history_text.pop_back();  // the template's line ends it

    std::vector<int> rows, cols;
    for (const auto& point : points) {
        if (point.row < 0 || point.row >= (int)clock_slews.size() || point.col < 0 ||
            point.col >= (int)data_slews.size())
            throw std::runtime_error("table point " + std::to_string(point.row) + "," + std::to_string(point.col) +
                                     " is outside the grid");
        rows.push_back(point.row);
        cols.push_back(point.col);
    }
    std::vector<double> clock_seconds, data_seconds;
    for (double s : clock_slews) clock_seconds.push_back(s * 1e-9);
    for (double s : data_slews) data_seconds.push_back(s * 1e-9);

    Edge clock_edge = race.clock_edge;
    Edge lead_edge = race.data_edge;
    Edge return_edge = opposite(race.data_edge);
    const Thresholds& t = options.thresholds;

    // default brackets by search: t_ref, setup_end, hold_end, knee, two contour branches, replay
    std::vector<double> low = {0,
                               options.setup_default.low,
                               options.hold_default.low,
                               options.knee_default.low,
                               options.contour_default.low,
                               options.contour_default.low,
                               0};
    std::vector<double> high = {0,
                                options.setup_default.high,
                                options.hold_default.high,
                                options.knee_default.high,
                                options.contour_default.high,
                                options.contour_default.high,
                                0};
    for (size_t s = 1; s < 6; ++s)
        if (!(high[s] > low[s])) throw std::runtime_error("a default bracket is empty");

    std::map<std::string, std::string> fields;
    fields["title"] = title;
    fields["library"] = options.models.empty()
                            ? "* no model library"
                            : ".lib \"" + options.models + "\" " + corner.process;
    fields["netlist"] = options.netlist;
    fields["temp"] = number(corner.temp);
    fields["vdd"] = number(vdd);
    fields["instance"] = instance;
    fields["side_sources"] = side_sources.empty() ? "* no side pins" : side_sources.substr(0, side_sources.size() - 1);
    fields["loads"] = loads.substr(0, loads.size() - 1);
    fields["history_edges"] = history_text;
    fields["history_check"] = history_check(vdd, race.output_old, criteria.glitch, "          ");
    if (!(criteria.store_time > 0) || !(criteria.open_time > 0))
        throw std::runtime_error("store_time and open_time must be positive");
    fields["store_time"] = number(criteria.store_time);
    fields["open_time"] = number(criteria.open_time);
    fields["back_scale"] = number(ramp_scale(t, opposite(clock_edge)));
    fields["clock_old"] = number(clock_edge == Edge::rise ? 0 : vdd);
    fields["clock_new"] = number(clock_edge == Edge::rise ? vdd : 0);
    fields["data_old"] = number(lead_edge == Edge::rise ? 0 : vdd);
    fields["data_new"] = number(lead_edge == Edge::rise ? vdd : 0);
    fields["clock_count"] = std::to_string(clock_seconds.size());
    fields["data_count"] = std::to_string(data_seconds.size());
    fields["point_count"] = std::to_string(rows.size());
    fields["plan_count"] = std::to_string(plan.search.size());
    fields["clock_slews"] = join(clock_seconds);
    fields["data_slews"] = join(data_seconds);
    fields["point_rows"] = join(rows);
    fields["point_cols"] = join(cols);
    fields["plan_search"] = join(plan.search);
    fields["plan_k"] = join(plan.k);
    fields["default_low"] = join(low);
    fields["default_high"] = join(high);
    fields["clock_scale"] = number(ramp_scale(t, clock_edge));
    fields["lead_scale"] = number(ramp_scale(t, lead_edge));
    fields["return_scale"] = number(ramp_scale(t, return_edge));
    fields["clock_fraction"] = number(input_fraction(t, clock_edge));
    fields["lead_fraction"] = number(input_fraction(t, lead_edge));
    fields["return_fraction"] = number(input_fraction(t, return_edge));
    fields["pushout"] = number(criteria.pushout);
    fields["settle"] = number(criteria.settle);
    fields["reference_window"] = number(options.reference_window);
    fields["start_margin"] = number(options.start_margin);
    fields["tran_step"] = number(options.tran_step);
    fields["tran_max"] = number(options.tran_max);
    fields["resolution"] = number(criteria.resolution);
    fields["max_doublings"] = std::to_string(criteria.max_doublings);
    fields["seed_half"] = number(options.seed_half);
    if (!(options.abort_slack > 0)) throw std::runtime_error("abort_slack must be positive");
    fields["abort_slack"] = number(options.abort_slack);
    fields["judge"] = judge_of(race, vdd, t, criteria.glitch, "          ");
    fields["latch"] = latch ? "1" : "0";
    fields["switching_flop"] = race.outcome == Outcome::flop_switches ? "1" : "0";
    fields["output_holds"] = race.outcome == Outcome::output_holds ? "1" : "0";
    // with setup ample the leading edge is a real edge after the storing edge (ample_lead)
    fields["ample_lead"] = ample_lead(race, criteria, "        ");
    fields["abort_check"] = abort_check("        ");
    fields["replay_setup"] = "0";
    fields["replay_hold"] = "0";
    fields["replay_setup_ample"] = "0";
    fields["replay_hold_ample"] = "0";
    fields["replay_by_pushout"] = "1";
    fields["replay_final"] = number(race.output_new ? vdd : 0);
    fields["core_count"] = std::to_string(core_count(plan));
    fields["point_contour"] = join(std::vector<int>(points.size(), 0));
    fields["point_knee"] = join(std::vector<int>(points.size(), 0));
    fields["known_cells"] = "0 0";
    fields["known_setup"] = "0 0";
    fields["known_hold"] = "0 0";
    fields["known_count"] = "0";
    fields["given_flag"] = join(std::vector<int>(points.size(), 0));
    fields["given_setup"] = join(std::vector<double>(points.size(), 0.0));
    fields["given_hold"] = join(std::vector<double>(points.size(), 0.0));
    fields["given_half"] = "0";
    return fields;
}

std::string template_text(const BenchOptions& options) {
    return read_text(options.templates + "/setuphold.sp");
}

std::string point_name(const Point& point) { return std::to_string(point.row) + "_" + std::to_string(point.col); }

const std::string abort_marker = "abort@";

// " at TIME s (REASON)" for the point whose line is abort@NAME: the time it reached and
// ngspice's reason, the k-th accounted abort when that line is the k-th abort line of the run.
// Sets problem when the line or its abort is missing.
std::string abort_text(const spice::RunOutcome& outcome, const std::string& name, std::string& problem) {
    size_t k = 0;
    for (const auto& r : outcome.results) {
        if (r.name.rfind(abort_marker, 0) != 0) continue;
        if (r.name == abort_marker + name) {
            if (k >= outcome.aborts.size()) {
                problem = "line " + r.name + " has no aborted analysis in the log";
                return "";
            }
            char time[64];
            std::snprintf(time, sizeof time, "%.6g", r.value);
            return std::string(" at ") + time + " s (" + outcome.aborts[k] + ")";
        }
        ++k;
    }
    problem = "line " + abort_marker + name + " missing";
    return "";
}

bool integral(double value) { return std::isfinite(value) && std::floor(value) == value; }

const size_t max_list = 600;

}  // namespace

spice::Deck search_deck(const Race& race, const Corner& corner, const Grid& grid, const BenchOptions& options,
                        const std::vector<Point>& points, const SearchScope& scope,
                        const std::vector<KnownEnds>& known, const GivenSeeds& given) {
    if (grid.clock_slews.empty() || grid.data_slews.empty()) throw std::runtime_error(corner.name + ": empty grid");
    std::vector<Point> chosen = points;
    if (chosen.empty())
        for (int row = 0; row < (int)grid.clock_slews.size(); ++row)
            for (int col = 0; col < (int)grid.data_slews.size(); ++col) chosen.push_back({row, col});
    Plan plan = search_plan(options.criteria.contour_points, scope);
    std::string title = "* setup and hold search: " + race.cell + " at " + corner.name + ", " + race.pin + " " +
                        edge_name(race.data_edge) + side_state_text(race);
    auto fields = deck_fields(race, corner, options, grid.clock_slews, grid.data_slews, chosen, plan, title);

    std::vector<int> contour_flags, knee_flags;
    for (const auto& point : chosen) {
        contour_flags.push_back(traces_contour(grid, point, scope) ? 1 : 0);
        knee_flags.push_back(runs_knee(grid, point, scope) ? 1 : 0);
    }
    fields["point_contour"] = join(contour_flags);
    fields["point_knee"] = join(knee_flags);

    // ngspice's compose takes fewer than 1000 values
    if (chosen.size() > max_list || known.size() > max_list)
        throw std::runtime_error("a deck takes at most " + std::to_string(max_list) + " points and as many known points");
    std::vector<int> known_cells;
    std::vector<double> known_setup, known_hold;
    for (const auto& k : known) {
        if (k.point.row < 0 || k.point.row >= (int)grid.clock_slews.size() || k.point.col < 0 ||
            k.point.col >= (int)grid.data_slews.size())
            throw std::runtime_error("known point " + std::to_string(k.point.row) + "," + std::to_string(k.point.col) +
                                     " is outside the grid");
        for (const auto& c : chosen)
            if (c.row == k.point.row && c.col == k.point.col)
                throw std::runtime_error("point " + std::to_string(c.row) + "," + std::to_string(c.col) +
                                         " is both known and to be simulated");
        known_cells.push_back(k.point.row * (int)grid.data_slews.size() + k.point.col);
        known_setup.push_back(k.setup_end);
        known_hold.push_back(k.hold_end);
    }
    if (!given.setup.empty() || !given.hold.empty()) {
        if (given.setup.size() != chosen.size() || given.hold.size() != chosen.size())
            throw std::runtime_error("given seeds: " + std::to_string(given.setup.size()) + " setups and " +
                                     std::to_string(given.hold.size()) + " holds for " + std::to_string(chosen.size()) +
                                     " points");
        if (!(given.half >= options.criteria.resolution))
            throw std::runtime_error("given seeds: half width " + number(given.half) + " s is below the resolution");
        for (double x : given.setup)
            if (!std::isfinite(x)) throw std::runtime_error("given seeds: a setup seed is not a number");
        for (double x : given.hold)
            if (!std::isfinite(x)) throw std::runtime_error("given seeds: a hold seed is not a number");
        fields["given_flag"] = join(std::vector<int>(chosen.size(), 1));
        fields["given_setup"] = join(given.setup);
        fields["given_hold"] = join(given.hold);
        fields["given_half"] = number(given.half);
    }
    if (!known.empty()) {
        fields["known_cells"] = join(known_cells);
        fields["known_setup"] = join(known_setup);
        fields["known_hold"] = join(known_hold);
        fields["known_count"] = std::to_string(known.size());
    }
    spice::Deck deck;
    deck.label = race.cell + "/" + corner.name + "/" + race.pin + "/" + edge_name(race.data_edge);
    if (!race.state.empty()) deck.label += "/" + race.state;
    deck.text = spice::render(template_text(options), fields);
    deck.abort_marker = abort_marker;
    return deck;
}

spice::Deck replay_deck(const Race& race, const Corner& corner, const Replay& replay, const BenchOptions& options) {
    Plan plan;
    plan.search = {1, 7};
    plan.k = {0, 0};
    std::string title = "* setup and hold replay: " + race.cell + " at " + corner.name + ", " + race.pin + " " +
                        edge_name(race.data_edge) + side_state_text(race);
    auto fields = deck_fields(race, corner, options, {replay.clock_slew}, {replay.data_slew}, {{0, 0}}, plan, title);
    fields["replay_setup"] = number(replay.setup);
    fields["replay_hold"] = number(replay.hold);
    fields["replay_setup_ample"] = replay.setup_ample ? "1" : "0";
    fields["replay_hold_ample"] = replay.hold_ample ? "1" : "0";
    fields["replay_by_pushout"] = replay.bound == Bound::pushout ? "1" : "0";
    spice::Deck deck;
    deck.label = race.cell + "/" + corner.name + "/" + race.pin + "/" + edge_name(race.data_edge) +
                 (race.state.empty() ? "" : "/" + race.state) + "/replay";
    deck.text = spice::render(template_text(options), fields);
    deck.abort_marker = abort_marker;
    return deck;
}

std::vector<PointResult> read_search(const spice::RunOutcome& outcome, const Grid& grid,
                                     const std::vector<Point>& points, int contour_points,
                                     const SearchScope& scope) {
    if (!outcome.ok) throw std::runtime_error("setup and hold run failed: " + outcome.error);
    std::vector<Point> chosen = points;
    if (chosen.empty())
        for (int row = 0; row < (int)grid.clock_slews.size(); ++row)
            for (int col = 0; col < (int)grid.data_slews.size(); ++col) chosen.push_back({row, col});

    std::vector<PointResult> results;
    for (const auto& point : chosen) {
        PointResult result;
        result.point = point;
        std::string at = "@" + point_name(point);
        auto value = [&](const std::string& name, double& into) {
            if (!outcome.has(name + at)) {
                if (result.problem.empty()) result.problem = "line " + name + at + " missing";
                return false;
            }
            into = outcome.get(name + at);
            return true;
        };
        double status = -1, trials = -1;
        if (value("status", status) && !integral(status))
            result.problem = "status" + at + " is not an integer";
        if (value("trials", trials) && !integral(trials) && result.problem.empty())
            result.problem = "trials" + at + " is not an integer";
        result.status = integral(status) ? (int)status : -1;
        result.trials = integral(trials) ? (int)trials : 0;
        for (int search = 1; search <= 7; ++search) {
            std::string name = "trials_search" + at + "_" + std::to_string(search);
            if (!outcome.has(name)) continue;
            double count = outcome.get(name);
            if (!integral(count) || count < 0) {
                if (result.problem.empty()) result.problem = name + " is not a count";
                continue;
            }
            result.search_trials[search] = (int)count;
        }
        // a stopped trial's time and reason, and no abort line beside any other status
        bool stopped = result.status > 0 && result.status % 10 == 3;
        if (result.problem.empty() && stopped) {
            std::string problem;
            std::string where = abort_text(outcome, point_name(point), problem);
            result.problem = problem.empty() ? "status " + std::to_string(result.status) + ": " +
                                                   status_text(result.status) + where
                                             : problem;
        } else if (result.problem.empty() && outcome.has(abort_marker + point_name(point)))
            result.problem = "line " + abort_marker + point_name(point) + " beside status " +
                             std::to_string(result.status);
        if (result.problem.empty() && result.status != 0)
            result.problem = "status " + std::to_string(result.status) + ": " + status_text(result.status);
        if (result.problem.empty()) {
            value("tref", result.t_ref);
            value("setup_end", result.setup_end);
            value("hold_end", result.hold_end);
            bool knee = runs_knee(grid, point, scope);
            if (knee) result.has_knee = value("knee_setup", result.knee_setup) && value("knee_hold", result.knee_hold);
            int contour_count = traces_contour(grid, point, scope) ? 2 * contour_points : 0;
            std::vector<int> ran = {1, 2, 3};
            if (knee) ran.push_back(4);
            if (contour_count > 0) ran.insert(ran.end(), {5, 6});
            for (int search : ran)
                if (!result.search_trials.count(search) && result.problem.empty())
                    result.problem = "line trials_search" + at + "_" + std::to_string(search) + " missing";
            for (int k = 1; k <= contour_count; ++k) {
                ContourPoint c;
                std::string suffix = "_" + std::to_string(k);
                std::string setup_name = "contour_setup" + at + suffix, hold_name = "contour_hold" + at + suffix;
                if (!outcome.has(setup_name) || !outcome.has(hold_name)) {
                    if (result.problem.empty()) result.problem = "line " + setup_name + " or " + hold_name + " missing";
                    continue;
                }
                c.setup = outcome.get(setup_name);
                c.hold = outcome.get(hold_name);
                result.contour.push_back(c);
            }
        }
        result.ok = result.problem.empty();
        results.push_back(result);
    }
    return results;
}

std::string search_trials_text(const std::vector<PointResult>& results, int contour_points) {
    static const char* names[] = {"", "t_ref", "setup_end", "hold_end", "knee", "contour with hold fixed",
                                  "contour with setup fixed", "replay"};
    std::string text;
    for (int search = 1; search <= 7; ++search) {
        int points = 0, trials = 0;
        for (const auto& r : results) {
            auto found = r.search_trials.find(search);
            if (found == r.search_trials.end()) continue;
            ++points;
            trials += found->second;
        }
        if (points == 0) continue;
        char item[160];
        double a_point = (double)trials / points;
        if ((search == 5 || search == 6) && contour_points > 0)
            std::snprintf(item, sizeof item, "%s %.1f (%d points, %.1f a bisection)", names[search], a_point, points,
                          a_point / contour_points);
        else
            std::snprintf(item, sizeof item, "%s %.1f (%d points)", names[search], a_point, points);
        text += (text.empty() ? "" : ", ") + std::string(item);
    }
    return text.empty() ? "no search ran" : text;
}

void require_all(const std::vector<PointResult>& results, const std::string& label) {
    std::string failed;
    for (const auto& r : results)
        if (!r.ok) failed += "\n  point " + std::to_string(r.point.row) + "," + std::to_string(r.point.col) + ": " + r.problem;
    if (!failed.empty()) throw std::runtime_error(label + ": setup and hold points failed:" + failed);
}

ReplayResult read_replay(const spice::RunOutcome& outcome, Bound bound, bool lost_is_answer) {
    ReplayResult result;
    if (!outcome.ok) {
        result.problem = "replay run failed: " + outcome.error;
        return result;
    }
    std::string at = "@0_0";
    for (const auto& name : {"status", "trials"})
        if (!outcome.has(name + at)) {
            result.problem = std::string("line ") + name + at + " missing";
            return result;
        }
    double status = outcome.get("status" + at);
    result.trials = (int)outcome.get("trials" + at);
    // a push-out replay's trial that Q did not pass (status 71) is an answer where it was asked for
    bool lost = bound == Bound::pushout && lost_is_answer && status == 71;
    if (!integral(status) || (status != 0 && !lost)) {
        result.problem = integral(status) ? "status " + std::to_string((int)status) + ": " + status_text((int)status)
                                          : "status" + at + " is not an integer";
        if (integral(status) && (int)status % 10 == 3) {
            std::string problem;
            std::string where = abort_text(outcome, "0_0", problem);
            result.problem = problem.empty() ? result.problem + where : problem;
        }
        return result;
    }
    if (outcome.has(abort_marker + "0_0")) {
        result.problem = "line " + abort_marker + "0_0 beside status " + std::to_string((int)status);
        return result;
    }
    // the deck gives t_ref with status 0 only, so a lost trial has none
    if (lost && outcome.has("tref" + at)) {
        result.problem = "line tref" + at + " beside status 71";
        return result;
    }
    for (const auto& name : {"tref", "replay_pass", "excursion"})
        if (!outcome.has(name + at) && !(lost && std::string(name) == "tref")) {
            result.problem = std::string("line ") + name + at + " missing";
            return result;
        }
    double pass = outcome.get("replay_pass" + at);
    if (pass != 0 && pass != 1) {
        result.problem = "replay_pass" + at + " is neither 0 nor 1";
        return result;
    }
    result.pass = pass == 1;
    if (!lost) result.t_ref = outcome.get("tref" + at);
    result.excursion = outcome.get("excursion" + at);
    if (!std::isfinite(result.excursion) || result.excursion < 0) {
        result.problem = "excursion" + at + " is not a share of the supply";
        return result;
    }

    // a push-out replay passed its trial and gives its delay, an excursion replay or a lost
    // push-out trial gives none
    if (bound == Bound::pushout && result.pass == lost) {
        result.problem = lost ? "a push-out replay whose trial passed beside status 71"
                              : "a push-out replay whose trial failed beside status 0";
        return result;
    }
    bool delay = bound == Bound::pushout && !lost;
    for (const auto& name : {"tcq", "pushout"}) {
        if (delay && !outcome.has(name + at)) {
            result.problem = std::string("line ") + name + at + " missing";
            return result;
        }
        if (!delay && outcome.has(name + at)) {
            result.problem = std::string("line ") + name + at + (lost ? " in a lost push-out replay" : " in an excursion replay");
            return result;
        }
    }
    if (delay) {
        result.tcq = outcome.get("tcq" + at);
        result.pushout = outcome.get("pushout" + at);
    }
    result.ok = true;
    return result;
}

namespace {

void check_states(const std::vector<std::string>& labels, const std::vector<std::vector<PointResult>>& states) {
    if (states.empty()) throw std::runtime_error("no side state to choose from");
    if (labels.size() != states.size())
        throw std::runtime_error(std::to_string(labels.size()) + " side state names for " +
                                 std::to_string(states.size()) + " states");
    for (size_t s = 1; s < states.size(); ++s) {
        if (states[s].size() != states[0].size())
            throw std::runtime_error("side state " + labels[s] + " has " + std::to_string(states[s].size()) +
                                     " points and " + labels[0] + " " + std::to_string(states[0].size()));
        for (size_t k = 0; k < states[0].size(); ++k)
            if (states[s][k].point.row != states[0][k].point.row || states[s][k].point.col != states[0][k].point.col)
                throw std::runtime_error("side states " + labels[0] + " and " + labels[s] + " differ in their points");
    }
}

}  // namespace

std::vector<PointResult> worse_of_states(const std::vector<std::string>& labels,
                                         const std::vector<std::vector<PointResult>>& states) {
    check_states(labels, states);
    if (states.size() == 1) return states[0];
    std::vector<PointResult> merged;
    for (size_t k = 0; k < states[0].size(); ++k) {
        PointResult point;
        point.point = states[0][k].point;
        point.ok = true;
        point.status = 0;
        bool first = true;
        for (size_t s = 0; s < states.size(); ++s) {
            const PointResult& r = states[s][k];
            point.trials += r.trials;
            for (const auto& [search, trials] : r.search_trials) point.search_trials[search] += trials;
            if (!r.ok) {
                point.ok = false;
                point.status = r.status;
                point.problem += (point.problem.empty() ? "" : "; ") + labels[s] + ": " + r.problem;
                continue;
            }
            if (first || r.setup_end > point.setup_end) point.setup_end = r.setup_end;
            if (first || r.hold_end > point.hold_end) point.hold_end = r.hold_end;
            if (first || r.t_ref > point.t_ref) point.t_ref = r.t_ref;
            first = false;
        }
        merged.push_back(point);
    }
    return merged;
}

std::string worse_state_summary(const std::vector<std::string>& labels,
                                const std::vector<std::vector<PointResult>>& states) {
    check_states(labels, states);
    std::string text;
    for (int side = 0; side < 2; ++side) {
        std::vector<int> count(states.size(), 0);
        double gap = 0;  // how far below the written value another state's end lay at most
        for (size_t k = 0; k < states[0].size(); ++k) {
            size_t worst = states.size();
            double top = 0;
            bool whole = true;
            for (size_t s = 0; s < states.size(); ++s) {
                if (!states[s][k].ok) whole = false;
                double value = side == 0 ? states[s][k].setup_end : states[s][k].hold_end;
                if (worst == states.size() || value > top) {
                    worst = s;
                    top = value;
                }
            }
            if (!whole) continue;
            ++count[worst];
            for (size_t s = 0; s < states.size(); ++s) {
                double value = side == 0 ? states[s][k].setup_end : states[s][k].hold_end;
                gap = std::max(gap, top - value);
            }
        }
        text += side == 0 ? "setup from " : "; hold from ";
        for (size_t s = 0; s < states.size(); ++s)
            text += (s == 0 ? "" : (s + 1 == states.size() ? " and " : ", ")) + labels[s] + " at " +
                    std::to_string(count[s]) + (s == 0 ? " points" : "");
        char figure[64];
        std::snprintf(figure, sizeof figure, " (another state up to %.2f ps less)", gap * 1e12);
        text += figure;
    }
    return text;
}

RaceTables race_tables(const std::vector<PointResult>& results, const Grid& grid, Library library) {
    size_t rows = grid.clock_slews.size(), cols = grid.data_slews.size();
    RaceTables tables;
    tables.setup.assign(rows, std::vector<double>(cols, 0));
    tables.hold.assign(rows, std::vector<double>(cols, 0));
    std::vector<std::vector<bool>> seen(rows, std::vector<bool>(cols, false));
    for (const auto& r : results) {
        if (!r.ok)
            throw std::runtime_error("point " + std::to_string(r.point.row) + "," + std::to_string(r.point.col) +
                                     " failed: " + r.problem);
        if (r.point.row < 0 || r.point.row >= (int)rows || r.point.col < 0 || r.point.col >= (int)cols)
            throw std::runtime_error("a result lies outside the grid");
        if (library == Library::knee && !r.has_knee)
            throw std::runtime_error("point " + std::to_string(r.point.row) + "," + std::to_string(r.point.col) +
                                     " has no knee");
        double setup = library == Library::conventional ? r.setup_end : r.knee_setup;
        double hold = library == Library::conventional ? r.hold_end : r.knee_hold;
        tables.setup[r.point.row][r.point.col] = setup * 1e9;
        tables.hold[r.point.row][r.point.col] = hold * 1e9;
        seen[r.point.row][r.point.col] = true;
    }
    for (size_t i = 0; i < rows; ++i)
        for (size_t j = 0; j < cols; ++j)
            if (!seen[i][j])
                throw std::runtime_error("no result at point " + std::to_string(i) + "," + std::to_string(j));
    return tables;
}

std::vector<ArcModel> constraint_arcs(const Race& rising, const RaceTables& rising_tables, const Race& falling,
                                      const RaceTables& falling_tables, const Grid& grid) {
    if (rising.data_edge != Edge::rise || falling.data_edge != Edge::fall)
        throw std::runtime_error(rising.label() + ", " + falling.label() + ": expected a rising and a falling race");
    if (rising.cell != falling.cell || rising.pin != falling.pin || rising.clock != falling.clock ||
        rising.clock_edge != falling.clock_edge || rising.when != falling.when)
        throw std::runtime_error(rising.label() + ", " + falling.label() + ": the races differ in more than the edge");
    auto table = [&](const std::vector<std::vector<double>>& values) {
        LutTable t;
        t.variable_1 = "related_pin_transition";
        t.variable_2 = "constrained_pin_transition";
        t.index_1 = grid.clock_slews;
        t.index_2 = grid.data_slews;
        t.values = values;
        return t;
    };
    std::string edge = rising.clock_edge == Edge::rise ? "rising" : "falling";
    ArcModel setup, hold;
    for (ArcModel* arc : {&setup, &hold}) {
        arc->related_pin = rising.clock;
        arc->when = rising.when;
        arc->sdf_cond = rising.sdf_cond;
    }
    setup.timing_type = "setup_" + edge;
    hold.timing_type = "hold_" + edge;
    setup.tables["rise_constraint"] = table(rising_tables.setup);
    setup.tables["fall_constraint"] = table(falling_tables.setup);
    hold.tables["fall_constraint"] = table(rising_tables.hold);
    hold.tables["rise_constraint"] = table(falling_tables.hold);
    return {setup, hold};
}

}  // namespace otsh
