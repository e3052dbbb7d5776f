#include "model.hpp"

#include <chrono>
#include <map>
#include <memory>
#include <z3++.h>

namespace elgen {

namespace {

unsigned long rlimit_count(const z3::stats& st) {
    for (unsigned j = 0; j < st.size(); ++j)
        if (st.key(j) == "rlimit count") return static_cast<unsigned long>(st.is_uint(j) ? st.uint_value(j) : st.double_value(j));
    return 0;
}

// Boolean encoding: nets one-hot, width in order form, connectivity by ranks (bit-vectors) and
// parent arcs, objectives as pseudo-Boolean sums. Linear integer flows were tried first and left
// z3 far past any affordable rlimit on elINV_1.
struct Encoding {
    z3::context& c;
    const Problem& P;
    z3::expr_vector hard;
    int K = 0, V = 0;
    std::vector<z3::expr> wide;                  // wide[s]: w >= s, s = 1 .. max_sites
    std::vector<std::vector<z3::expr>> x;        // x[v][n - 1]: node v carries net n
    std::vector<z3::expr> usedv, on, flag, flip;
    std::vector<std::vector<z3::expr>> place;    // place[d][j]
    std::vector<std::pair<z3::expr, int>> points;  // access literal, entry index
    std::vector<z3::expr_vector> per_pin;          // access literals of each input pin
    z3::expr_vector all_points;

    Encoding(z3::context& ctx, const Problem& p) : c(ctx), P(p), hard(ctx), all_points(ctx) {}

    z3::expr tru() const { return c.bool_val(true); }
    z3::expr fal() const { return c.bool_val(false); }
    z3::expr ge(int s) const { return s <= 1 ? tru() : s > P.max_sites ? fal() : wide[s]; }
    const z3::expr& used(int v) const { return usedv[v]; }
    z3::expr is(int v, int n) const { return x[v][n - 1]; }
    z3::expr lit(const Lit& l) const {
        z3::expr a = l.kind == Lit::used ? used(l.index) : l.kind == Lit::on ? on[l.index] : flag[l.index];
        return l.sign ? a : !a;
    }
    z3::expr any(const Clause& cl) const {
        z3::expr_vector v(c);
        for (auto& l : cl) v.push_back(lit(l));
        return z3::mk_or(v);
    }
    z3::expr same(int a, int b) const {
        z3::expr_vector v(c);
        for (int n = 1; n <= K; ++n) v.push_back(is(a, n) == is(b, n));
        return z3::mk_and(v);
    }
    // Every input pin has at least t access points.
    z3::expr least_at_least(int t) const {
        z3::expr_vector v(c);
        for (auto& pts : per_pin) v.push_back(z3::atleast(pts, t));
        return z3::mk_and(v);
    }

    void build();
    void connectivity();
};

void Encoding::build() {
    K = static_cast<int>(P.nets.size());
    V = static_cast<int>(P.nodes.size());

    // WIDTH
    wide.push_back(tru());
    wide.push_back(tru());
    for (int s = 2; s <= P.max_sites; ++s) {
        wide.push_back(c.bool_const(("wide_" + std::to_string(s)).c_str()));
        if (s > 2) hard.push_back(z3::implies(wide[s], wide[s - 1]));
    }

    // NODES: one net at most
    for (int v = 0; v < V; ++v) {
        const Node& n = P.nodes[v];
        std::vector<z3::expr> row;
        z3::expr_vector all(c);
        for (int k = 1; k <= K; ++k) {
            if (n.net) row.push_back(c.bool_val(n.net == k));
            else row.push_back(c.bool_const(("x_" + n.name + "_" + std::to_string(k)).c_str()));
            all.push_back(row.back());
        }
        x.push_back(row);
        if (!n.net) hard.push_back(z3::atmost(all, 1));
        usedv.push_back(n.net ? tru() : z3::mk_or(all));
        hard.push_back(z3::implies(usedv.back(), ge(n.min_sites)));
    }
    for (auto& e : P.edges) {
        on.push_back(c.bool_const(("on_" + e.name).c_str()));
        hard.push_back(z3::implies(on.back(), used(e.a) && used(e.b) && same(e.a, e.b) && ge(e.min_sites)));
    }
    for (auto& f : P.flags) {
        flag.push_back(c.bool_const(("flag_" + f.name).c_str()));
        hard.push_back(z3::implies(flag.back(), ge(f.min_sites)));
    }
    for (auto& [a, b] : P.touch) hard.push_back(z3::implies(used(a) && used(b), same(a, b)));
    for (auto& cl : P.clauses) hard.push_back(any(cl));

    // DEVICES
    for (size_t d = 0; d < P.devices.size(); ++d) {
        const PDevice& D = P.devices[d];
        z3::expr f = c.bool_const(("flip_" + D.device->name).c_str());
        flip.push_back(f);
        std::vector<z3::expr> mine;
        z3::expr_vector all(c);
        for (size_t j = 0; j < D.places.size(); ++j) {
            const Place& p = D.places[j];
            z3::expr at = c.bool_const(("place_" + D.device->name + "_" + std::to_string(p.gate_column)).c_str());
            mine.push_back(at);
            all.push_back(at);
            z3::expr_vector then(c);
            then.push_back(ge(p.min_sites));
            then.push_back(is(p.gate_node, D.gate));
            then.push_back(z3::ite(f, is(p.left_node, D.drain), is(p.left_node, D.source)));
            then.push_back(z3::ite(f, is(p.right_node, D.source), is(p.right_node, D.drain)));
            for (auto& cl : p.requires) then.push_back(any(cl));
            hard.push_back(z3::implies(at, z3::mk_and(then)));
        }
        hard.push_back(z3::mk_or(all));
        hard.push_back(z3::atmost(all, 1));
        place.push_back(mine);
    }
    for (size_t a = 0; a < P.devices.size(); ++a)
        for (size_t b = a + 1; b < P.devices.size(); ++b) {
            const PDevice &A = P.devices[a], &B = P.devices[b];
            if (A.row != B.row) continue;
            const auto& forbidden = A.row == 'n' ? P.forbidden_n : P.forbidden_p;
            for (size_t i = 0; i < A.places.size(); ++i)
                for (size_t j = 0; j < B.places.size(); ++j) {
                    int dist = std::abs(A.places[i].gate_column - B.places[j].gate_column);
                    if (std::find(forbidden.begin(), forbidden.end(), dist) != forbidden.end())
                        hard.push_back(!place[a][i] || !place[b][j]);
                }
        }

    connectivity();

    // ACCESS POINTS: every signal port needs one; the input pins' are counted.
    std::map<int, z3::expr_vector> of_net;
    for (int p : P.pins) of_net.emplace(p, z3::expr_vector(c));
    // Some pad list and some stub list with no edge on.
    auto some_clear = [&](const std::vector<std::vector<int>>& lists) {
        z3::expr_vector any(c);
        for (auto& list : lists) {
            z3::expr_vector off(c);
            for (int e : list) off.push_back(!on[e]);
            any.push_back(z3::mk_and(off));
        }
        return z3::mk_or(any);
    };
    for (size_t i = 0; i < P.access.size(); ++i) {
        const Access& a = P.access[i];
        z3::expr ok = is(a.node, a.net) && !used(a.met1) && some_clear(a.pads) && some_clear(a.stubs);
        z3::expr name = c.bool_const(("access_" + std::to_string(i)).c_str());
        hard.push_back(name == ok);
        of_net.at(a.net).push_back(name);
        if (std::find(P.inputs.begin(), P.inputs.end(), a.net) != P.inputs.end()) {
            points.emplace_back(name, static_cast<int>(i));
            all_points.push_back(name);
        }
    }
    for (auto& [net, pts] : of_net) hard.push_back(z3::mk_or(pts));
    for (int p : P.inputs) per_pin.push_back(of_net.at(p));
}

// Every used node but one of each net names a parent: a node of its net, joined by an arc (an
// edge that is on, or a touching pair of used nodes), with a smaller rank.
void Encoding::connectivity() {
    int bits = 1;
    while ((1 << bits) <= V) ++bits;
    std::vector<z3::expr> rank, root;
    for (int v = 0; v < V; ++v) {
        rank.push_back(c.bv_const(("rank_" + P.nodes[v].name).c_str(), bits));
        // A net with a fixed node (a rail) has it as its root.
        if (P.nodes[v].net) {
            root.push_back(c.bool_val(true));
        } else {
            root.push_back(c.bool_const(("root_" + P.nodes[v].name).c_str()));
            hard.push_back(z3::implies(root[v], used(v)));
            for (auto& n : P.nodes)
                if (n.net) hard.push_back(z3::implies(root[v], !is(v, n.net)));
        }
    }
    std::vector<z3::expr_vector> parents;
    for (int v = 0; v < V; ++v) parents.emplace_back(c);
    auto arc = [&](int a, int b, const z3::expr& active, const std::string& name) {
        for (auto [child, parent] : {std::make_pair(a, b), std::make_pair(b, a)}) {
            z3::expr p = c.bool_const(("parent_" + name + "_" + std::to_string(child)).c_str());
            hard.push_back(z3::implies(p, active && z3::ult(rank[parent], rank[child])));
            parents[child].push_back(p);
        }
    };
    for (size_t e = 0; e < P.edges.size(); ++e) arc(P.edges[e].a, P.edges[e].b, on[e], P.edges[e].name);
    for (auto& [a, b] : P.touch) arc(a, b, used(a) && used(b), P.nodes[a].name + "~" + P.nodes[b].name);
    for (int v = 0; v < V; ++v) hard.push_back(z3::implies(used(v), root[v] || z3::mk_or(parents[v])));
    for (int n = 1; n <= K; ++n) {
        z3::expr_vector roots(c);
        for (int v = 0; v < V; ++v) roots.push_back(root[v] && is(v, n));
        hard.push_back(z3::atmost(roots, 1));
    }
}

}  // namespace

Solution solve(const Problem& P, const CellSpec& C) {
    auto t0 = std::chrono::steady_clock::now();
    Solution S;
    S.rlimit_given = C.rlimit;
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
    z3::context c;
    Encoding E(c, P);
    E.build();

    // Lexicographic, level by level on one finite-domain solver: each level's optimum is the last
    // satisfiable bound, and the unsatisfiable bound after it is its proof.
    // z3 applies rlimit to each check and counts resources across the context: every check gets what
    // is left of the cell's count.
    unsigned long spent = 0;
    auto budget = [&](z3::solver& s, const char* what) {
        if (spent >= C.rlimit)
            throw SolveError(C.name + ": the rlimit count " + std::to_string(C.rlimit) + " is spent before " + what + "; nothing written");
        z3::params p(c);
        p.set("rlimit", static_cast<unsigned>(C.rlimit - spent));
        s.set(p);
    };
    z3::solver sol(c, "QF_FD");
    for (unsigned j = 0; j < E.hard.size(); ++j) sol.add(E.hard[j]);
    std::unique_ptr<z3::model> best;
    auto check = [&](const z3::expr& bound) {
        z3::expr_vector a(c);
        a.push_back(bound);
        budget(sol, "a bound");
        z3::check_result r = sol.check(a);
        spent = rlimit_count(sol.statistics());
        if (r == z3::unknown)
            throw SolveError(C.name + ": z3 ended unknown (" + sol.reason_unknown() + ") after rlimit count " +
                             std::to_string(rlimit_count(sol.statistics())) + " of " + std::to_string(C.rlimit) + "; nothing written");
        if (r == z3::sat) best = std::make_unique<z3::model>(sol.get_model());
        return r == z3::sat;
    };
    int best_w = 0;
    for (int k = 1; k <= P.max_sites && !best_w; ++k)
        if (check(!E.ge(k + 1))) best_w = k;
    if (!best_w) throw SolveError(C.name + ": the grid problem is infeasible at up to " + std::to_string(P.max_sites) + " sites");
    sol.add(!E.ge(best_w + 1));
    int best_least = 0;
    if (!E.per_pin.empty()) {
        while (check(E.least_at_least(best_least + 1))) ++best_least;
        sol.add(E.least_at_least(best_least));
    }
    auto truth = [&](const z3::expr& e) { return best->eval(e, true).is_true(); };
    int best_sum = 0;
    for (auto& [ok, i] : E.points) best_sum += truth(ok);
    if (!E.per_pin.empty())
        while (check(z3::atleast(E.all_points, best_sum + 1))) {
            best_sum = 0;
            for (auto& [ok, i] : E.points) best_sum += truth(ok);
        }
    S.rlimit_used = rlimit_count(sol.statistics());
    S.sites = best_w;
    S.levels = {{"width_sites", best_w, "min"}, {"least_access", best_least, "max"}, {"sum_access", best_sum, "max"}};
    for (int v = 0; v < E.V; ++v) {
        int net = 0;
        for (int n = 1; n <= E.K; ++n)
            if (truth(E.is(v, n))) net = n;
        S.net.push_back(net);
    }
    for (auto& e : E.on) S.on.push_back(truth(e));
    for (auto& f : E.flag) S.flag.push_back(truth(f));
    for (auto& places : E.place) {
        int at = -1;
        for (size_t j = 0; j < places.size(); ++j)
            if (truth(places[j])) at = static_cast<int>(j);
        S.place.push_back(at);
    }
    for (auto& f : E.flip) S.flip.push_back(truth(f));
    for (auto& [ok, i] : E.points)
        if (truth(ok)) S.access[P.nets[P.access[i].net - 1]].push_back({P.access[i].x, P.access[i].y});

    // Re-proof in a fresh solver: nothing better than the optimum exists.
    z3::solver again(c, "QF_FD");
    for (unsigned j = 0; j < E.hard.size(); ++j) again.add(E.hard[j]);
    z3::expr narrower = best_w > 1 ? !E.ge(best_w) : c.bool_val(false);
    z3::expr same_w = E.ge(best_w) && !E.ge(best_w + 1);
    z3::expr better = narrower;
    if (!E.per_pin.empty())
        better = better || (same_w && (E.least_at_least(best_least + 1) ||
                                       (E.least_at_least(best_least) && z3::atleast(E.all_points, best_sum + 1))));
    again.add(better);
    budget(again, "the re-proof");
    z3::check_result r2 = again.check();
    // z3 counts resources a context, so the re-proof's own count is what it adds to the solve's.
    S.rlimit_reproof = rlimit_count(again.statistics()) - S.rlimit_used;
    if (r2 == z3::unknown) throw SolveError(C.name + ": the re-proof ended unknown; nothing written");
    if (r2 == z3::sat) throw SolveError(C.name + ": the re-proof found a better solution than z3's optimum; nothing written");
    S.reproof = "unsat";
    S.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    return S;
}

}  // namespace elgen
