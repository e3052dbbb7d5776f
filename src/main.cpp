// elgen: the Elbrix cell generator.
//   elgen --rules tech/elsite.toml --cell cells/CELL --out build     solve one cell, write its problem and views
//   elgen --rules tech/elsite.toml --cell cells/CELL --problem FILE   write the grid problem only
//   elgen ... --cell cells/CELL --out DIR --fixed FILE                decide a fixed assignment (routing call or known layout)
//   options of a solve: --scheme master|whole (placement first, or one model; ranks are whole), --trace, --connectivity cuts|ranks, --cuts-in FILE (a pool to start from), --cuts-out FILE,
//   --assignment-out FILE (the solution as a fixed assignment)
//   elgen --rules tech/elsite.toml --site-lef FILE                    write the SITE LEF
//   elgen --rules tech/elsite.toml --access-json FILE                 write the checked [access] for the access scorer
//   elgen --rules tech/elsite.toml --check                            read and check the rule table
// A missing or garbled input, an unknown result or an unproved optimum writes nothing and exits 1.
#include <filesystem>
#include <fstream>
#include <iostream>
#include <string>

#include "cellspec.hpp"
#include "emit.hpp"
#include "error.hpp"
#include "layout.hpp"
#include "model.hpp"
#include "netlist.hpp"
#include "problem.hpp"
#include "rules.hpp"

namespace fs = std::filesystem;
using namespace elgen;

namespace {

void write_file(const fs::path& p, const std::string& text) {
    if (p.has_parent_path()) fs::create_directories(p.parent_path());
    fs::path tmp = p;
    tmp += ".tmp";
    {
        std::ofstream out(tmp, std::ios::binary);
        out << text;
        if (!out) throw std::runtime_error("cannot write " + p.string());
    }
    fs::rename(tmp, p);
}

int usage() {
    std::cerr << "usage: elgen --rules RULES.toml (--cell cells/CELL (--out DIR | --problem FILE) | --site-lef FILE | --access-json FILE | --check)\n";
    return 2;
}

}  // namespace

int main(int argc, char** argv) {
    std::string rules_path, cell_dir, out_dir, site_lef, problem_only, fixed_path, cuts_in, cuts_out, assignment_out, connectivity = "cuts", scheme = "master";
    std::string access_json_path;
    bool check = false, trace = false;
    for (int i = 1; i < argc; ++i) {
        std::string a = argv[i];
        auto next = [&]() -> std::string { return i + 1 < argc ? argv[++i] : std::string(); };
        if (a == "--rules") rules_path = next();
        else if (a == "--cell") cell_dir = next();
        else if (a == "--out") out_dir = next();
        else if (a == "--site-lef") site_lef = next();
        else if (a == "--access-json") access_json_path = next();
        else if (a == "--problem") problem_only = next();
        else if (a == "--check") check = true;
        else if (a == "--fixed") fixed_path = next();
        else if (a == "--connectivity") connectivity = next();
        else if (a == "--cuts-in") cuts_in = next();
        else if (a == "--scheme") scheme = next();
        else if (a == "--trace") trace = true;
        else if (a == "--cuts-out") cuts_out = next();
        else if (a == "--assignment-out") assignment_out = next();
        else return usage();
    }
    if (rules_path.empty() || (cell_dir.empty() == (site_lef.empty() && access_json_path.empty()) && !check)) return usage();
    if (connectivity != "cuts" && connectivity != "ranks") return usage();
    if (scheme != "master" && scheme != "whole") return usage();
    try {
        Rules R = read_rules(rules_path);
        if (check) {
            std::cout << "elgen: " << rules_path << " is consistent with the kit's limits\n";
            return 0;
        }
        if (!site_lef.empty()) {
            write_file(site_lef, emit_site_lef(R));
            return 0;
        }
        if (!access_json_path.empty()) {
            write_file(access_json_path, access_json(R));
            return 0;
        }
        if (out_dir.empty() && problem_only.empty()) return usage();
        fs::path dir(cell_dir);
        std::string name = dir.filename().string();
        CellSpec C = read_cellspec((dir / (name + ".toml")).string(), R.max_sites);
        if (C.name != name) throw InputError(C.file, 0, "name '" + C.name + "' differs from its folder '" + name + "'");
        Netlist N = read_cdl((dir / (name + ".cdl")).string());
        if (N.name != name) throw InputError(N.file, 0, ".SUBCKT " + N.name + " differs from the cell's name " + name);
        for (auto& p : C.inputs)
            if (std::find(N.ports.begin(), N.ports.end(), p) == N.ports.end()) throw InputError(C.file, 0, "input " + p + " is no port of the CDL");
        for (auto& p : C.outputs)
            if (std::find(N.ports.begin(), N.ports.end(), p) == N.ports.end()) throw InputError(C.file, 0, "output " + p + " is no port of the CDL");
        Problem P = build_problem(R, C, N);
        // The problem is written before the solve, so that the peer can judge an infeasible one too.
        if (!problem_only.empty()) {
            write_file(problem_only, problem_json(P));
            return 0;
        }
        fs::path out(out_dir);
        write_file(out / "problem" / (name + ".json"), problem_json(P));
        SolveOptions options;
        options.connectivity = connectivity == "ranks" ? Connectivity::ranks : Connectivity::cuts;
        options.trace = trace;
        options.scheme = scheme == "whole" || connectivity == "ranks" ? Scheme::whole : Scheme::master;
        if (!cuts_in.empty()) {
            CutPool pool = read_cuts(P, cuts_in);
            options.pool = std::move(pool.cuts);
            options.placement_pool = std::move(pool.placement);
        }
        Fixed F;
        if (!fixed_path.empty()) {
            F = read_fixed(P, fixed_path);
            options.fixed = &F;
        }
        Solution S = solve(P, C, options);
        if (!cuts_out.empty()) write_file(cuts_out, cuts_json(P, S.cuts, S.placement_cuts));
        std::cout << "elgen: " << name;
        if (!S.result.empty()) std::cout << " " << S.result << " at " << S.sites << " sites";
        else std::cout << " " << S.sites << " sites, re-proof " << S.reproof;
        if (S.feasible()) {
            std::cout << ", levels";
            for (auto& l : S.levels) std::cout << " " << l.name << "=" << l.value;
        }
        std::cout << ", rlimit count " << S.rlimit_used << "+" << S.rlimit_reproof << " of " << S.rlimit_given << ", " << S.rounds
                  << " rounds, " << S.cuts.size() << " cuts, ";
        if (S.scheme == Scheme::master)
            std::cout << S.master_calls << " master calls, " << S.routing_calls << " routing calls, " << S.placement_cuts.size() << " placement cuts, ";
        std::cout << S.seconds << " s\n";
        if (!S.feasible()) {
            std::cout << "elgen: the unsat core names";
            for (auto& part : S.core) std::cout << " " << part;
            std::cout << "\n";
            write_file(out / "report" / (name + ".json"), emit_report(C, P, S, nullptr));
            return 3;
        }
        Layout L = draw(R, C, P, S);
        // The views are built in memory first: a failure above writes none of them.
        std::string mag = emit_mag(R, C, N, L), gds = emit_gds(R, L), lef = emit_lef(R, C, N, L);
        std::string spice = emit_spice(C, N, P, S), report = emit_report(C, P, S, &L);
        write_file(out / "mag" / (name + ".mag"), mag);
        write_file(out / "gds" / (name + ".gds"), gds);
        write_file(out / "lef" / (name + ".lef"), lef);
        write_file(out / "spice" / (name + ".spice"), spice);
        write_file(out / "report" / (name + ".json"), report);
        if (!assignment_out.empty())
            write_file(assignment_out, fixed_toml(P, S, "# Generated by elgen from cells/" + name + ": the solution as a fixed assignment."));
        return 0;
    } catch (const InputError& e) {
        std::cerr << "elgen: " << e.what() << "\n";
        return 1;
    } catch (const SolveError& e) {
        std::cerr << "elgen: " << e.what() << "\n";
        return 1;
    } catch (const std::exception& e) {
        std::cerr << "elgen: " << e.what() << "\n";
        return 1;
    }
}
