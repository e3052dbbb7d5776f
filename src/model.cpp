#include "model.hpp"

#include <algorithm>
#include <chrono>
#include <iostream>
#include <map>
#include <memory>
#include <numeric>
#include <set>
#include <tuple>
#include <z3++.h>

#include "error.hpp"

namespace elgen {

namespace {

unsigned long rlimit_count(const z3::stats& st) {
    for (unsigned j = 0; j < st.size(); ++j)
        if (st.key(j) == "rlimit count") return static_cast<unsigned long>(st.is_uint(j) ? st.uint_value(j) : st.double_value(j));
    return 0;
}

// Boolean encoding: nets one-hot, width in order form, objectives as pseudo-Boolean sums, and
// connectivity either as cuts added while solving or, for comparison, by ranks (bit-vectors) and
// parent arcs. Linear integer flows were tried first and left z3 far past any affordable rlimit on
// elINV_1.
struct Encoding {
    z3::context& c;
    const Problem& P;
    z3::expr_vector hard;
    int K = 0, V = 0;
    std::vector<z3::expr> wide;                  // wide[s]: w >= s, s = 1 .. max_sites
    std::vector<std::vector<z3::expr>> x;        // x[v][n - 1]: node v carries net n
    std::vector<z3::expr> usedv, on, flag, flip;
    std::vector<std::vector<z3::expr>> place;    // place[d][j]
    std::vector<z3::expr> cflip;                 // per cluster: its order read right to left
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
    z3::expr clause(const Cut& cut) const {
        z3::expr_vector v(c);
        v.push_back(!is(cut.u, cut.net));
        v.push_back(!is(cut.v, cut.net));
        for (int e : cut.edges) v.push_back(on[e]);
        for (int b : cut.outside) v.push_back(is(b, cut.net));
        return z3::mk_or(v);
    }
    z3::expr width_is(int w) const { return ge(w) && !ge(w + 1); }
    // The fixed assignment as named assumptions, so that an unsat core names devices.
    std::vector<std::pair<std::string, z3::expr>> fixed(const Fixed& F) const;

    // Better than (least, sum) in the access levels, lexicographically.
    z3::expr better(long least, long sum) const {
        if (per_pin.empty()) return fal();
        return least_at_least(static_cast<int>(least) + 1) ||
               (least_at_least(static_cast<int>(least)) && z3::atleast(all_points, static_cast<unsigned>(sum) + 1));
    }
    // Device d at its place j, flipped or not: the literal a placement cut names.
    z3::expr at(int d, int j, bool f) const { return place[d][j] && (f ? flip[d] : !flip[d]); }

    void build(Connectivity connectivity);
    void ranks();
    void degrees();
    void clusters();
    void density();
};

void Encoding::build(Connectivity connectivity) {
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

    clusters();
    if (connectivity == Connectivity::ranks) ranks();
    else {
        degrees();
        density();
    }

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
void Encoding::ranks() {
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

// A consequence of constraint 8 stated up front: a used node of a net that has two or more used
// nodes has an arc that carries the net. Without it the first solutions hold many one-node pieces,
// each of which costs a cut.
void Encoding::degrees() {
    std::vector<std::vector<int>> edges_at(V), touching(V);
    for (size_t e = 0; e < P.edges.size(); ++e) {
        edges_at[P.edges[e].a].push_back(static_cast<int>(e));
        edges_at[P.edges[e].b].push_back(static_cast<int>(e));
    }
    for (auto& [a, b] : P.touch) {
        touching[a].push_back(b);
        touching[b].push_back(a);
    }
    for (int n = 1; n <= K; ++n) {
        z3::expr_vector carriers(c);
        for (int v = 0; v < V; ++v)
            if (!P.nodes[v].net || P.nodes[v].net == n) carriers.push_back(is(v, n));
        z3::expr several = c.bool_const(("several_" + std::to_string(n)).c_str());
        hard.push_back(several == z3::atleast(carriers, 2));
        for (int v = 0; v < V; ++v) {
            if (P.nodes[v].net && P.nodes[v].net != n) continue;
            z3::expr_vector arc(c);
            arc.push_back(!is(v, n));
            arc.push_back(!several);
            for (int e : edges_at[v]) arc.push_back(on[e]);
            for (int w : touching[v])
                if (!P.nodes[w].net || P.nodes[w].net == n) arc.push_back(is(w, n));
            hard.push_back(z3::mk_or(arc));
        }
    }
}

// Constraint 9: each cluster keeps the order of its n devices and of its p devices, left to right or,
// flipped, right to left, and two clusters never interleave: every gate column of one is left of
// every gate column of the other. Gate columns are compared in order form: col[d][t] is "the gate
// column of d is at least t".
void Encoding::clusters() {
    if (P.clusters.empty()) return;
    int top = 0;
    for (auto& D : P.devices)
        for (auto& p : D.places) top = std::max(top, p.gate_column);
    std::vector<std::vector<z3::expr>> col(P.devices.size());
    for (size_t d = 0; d < P.devices.size(); ++d)
        for (int t = 0; t <= top + 1; ++t) {
            z3::expr_vector any(c);
            for (size_t j = 0; j < P.devices[d].places.size(); ++j)
                if (P.devices[d].places[j].gate_column >= t) any.push_back(place[d][j]);
            col[d].push_back(any.empty() ? fal() : z3::mk_or(any));
        }
    // The gate column of a is less than that of b.
    auto less = [&](int a, int b) {
        z3::expr_vector all(c);
        for (int t = 0; t <= top; ++t) all.push_back(z3::implies(col[a][t], col[b][t + 1]));
        all.push_back(!col[a][top + 1]);
        return z3::mk_and(all);
    };
    for (size_t k = 0; k < P.clusters.size(); ++k) {
        const Cluster& K = P.clusters[k];
        z3::expr f = c.bool_const(("cflip_" + K.name).c_str());
        cflip.push_back(f);
        for (const std::vector<int>* list : {&K.n, &K.p})
            for (size_t i = 0; i + 1 < list->size(); ++i) {
                hard.push_back(z3::implies(!f, less((*list)[i], (*list)[i + 1])));
                hard.push_back(z3::implies(f, less((*list)[i + 1], (*list)[i])));
            }
    }
    auto members = [&](const Cluster& K) {
        std::vector<int> all = K.n;
        all.insert(all.end(), K.p.begin(), K.p.end());
        return all;
    };
    for (size_t a = 0; a < P.clusters.size(); ++a)
        for (size_t b = a + 1; b < P.clusters.size(); ++b) {
            z3::expr before = c.bool_const(("before_" + P.clusters[a].name + "_" + P.clusters[b].name).c_str());
            for (int x : members(P.clusters[a]))
                for (int y : members(P.clusters[b])) {
                    hard.push_back(z3::implies(before, less(x, y)));
                    hard.push_back(z3::implies(!before, less(y, x)));
                }
        }
}

// The density bound, a consequence of constraint 8 stated from the start: at every vertical line
// between two node abscissae, a net with used nodes on both sides has an arc across the line that
// carries it. Across one line each arc carries one net, so the nets that cross are at most the arcs
// that cross there, on every layer. Rails and nets with a fixed node are left out.
void Encoding::density() {
    std::vector<Coord> xs;
    for (auto& n : P.nodes)
        if (n.layer != Layer::rail) xs.push_back(n.x);
    std::sort(xs.begin(), xs.end());
    xs.erase(std::unique(xs.begin(), xs.end()), xs.end());
    if (xs.size() < 2) return;
    auto index = [&](Coord x) { return static_cast<int>(std::lower_bound(xs.begin(), xs.end(), x) - xs.begin()); };
    const int X = static_cast<int>(xs.size());
    std::vector<int> at(V, -1);
    for (int v = 0; v < V; ++v)
        if (P.nodes[v].layer != Layer::rail) at[v] = index(P.nodes[v].x);
    std::vector<bool> fixed_net(K + 1, false);
    for (auto& n : P.nodes) fixed_net[n.net] = true;
    for (int n = 1; n <= K; ++n) {
        if (fixed_net[n]) continue;
        std::vector<z3::expr_vector> here;
        for (int i = 0; i < X; ++i) here.emplace_back(c);
        for (int v = 0; v < V; ++v)
            if (at[v] >= 0 && !P.nodes[v].net) here[at[v]].push_back(is(v, n));
        std::vector<z3::expr> left, right(X, fal());
        z3::expr acc = fal();
        for (int i = 0; i < X; ++i) {
            z3::expr l = c.bool_const(("west_" + std::to_string(n) + "_" + std::to_string(i)).c_str());
            hard.push_back(z3::implies(acc || z3::mk_or(here[i]), l));
            left.push_back(l);
            acc = l;
        }
        acc = fal();
        for (int i = X - 1; i >= 0; --i) {
            z3::expr r = c.bool_const(("east_" + std::to_string(n) + "_" + std::to_string(i)).c_str());
            hard.push_back(z3::implies(acc || z3::mk_or(here[i]), r));
            right[i] = r;
            acc = r;
        }
        for (int i = 0; i + 1 < X; ++i) {
            z3::expr_vector across(c);
            across.push_back(!left[i]);
            across.push_back(!right[i + 1]);
            for (size_t e = 0; e < P.edges.size(); ++e) {
                int a = at[P.edges[e].a], b = at[P.edges[e].b];
                if (a < 0 || b < 0 || std::min(a, b) > i || std::max(a, b) <= i) continue;
                across.push_back(on[e] && is(P.edges[e].a, n));
            }
            for (auto& [a, b] : P.touch) {
                int ia = at[a], ib = at[b];
                if (ia < 0 || ib < 0 || std::min(ia, ib) > i || std::max(ia, ib) <= i) continue;
                if (P.nodes[a].net || P.nodes[b].net) continue;
                across.push_back(is(a, n) && is(b, n));
            }
            hard.push_back(z3::mk_or(across));
        }
    }
}

std::vector<std::pair<std::string, z3::expr>> Encoding::fixed(const Fixed& F) const {
    std::vector<std::pair<std::string, z3::expr>> out;
    out.emplace_back("width", width_is(F.width));
    for (size_t d = 0; d < place.size(); ++d) {
        z3::expr_vector all(c);
        for (size_t j = 0; j < place[d].size(); ++j) all.push_back(static_cast<int>(j) == F.place[d] ? place[d][j] : !place[d][j]);
        all.push_back(F.flip[d] ? flip[d] : !flip[d]);
        out.emplace_back(P.devices[d].device->name, z3::mk_and(all));
    }
    if (F.routing) {
        z3::expr_vector all(c);
        for (int v = 0; v < V; ++v)
            for (int n = 1; n <= K; ++n) all.push_back(F.net[v] == n ? is(v, n) : !is(v, n));
        for (size_t e = 0; e < on.size(); ++e) all.push_back(F.on[e] ? on[e] : !on[e]);
        for (size_t f = 0; f < flag.size(); ++f) all.push_back(F.flag[f] ? flag[f] : !flag[f]);
        out.emplace_back("routing", z3::mk_and(all));
    }
    return out;
}

// CONNECTIVITY CUTS
// The pieces of every net in a solution, over arcs, and one cut for each piece of a net in pieces.
struct Pieces {
    const Problem& P;
    std::vector<int> net;          // per node
    std::vector<bool> on;          // per edge
    std::vector<bool> preferred;   // nodes whose net the placement forces

    std::vector<Cut> cuts() const;
};

// A cut whose inside holds node set `in`, with its arcs.
Cut make_cut(const Problem& P, int net, int u, int v, const std::vector<bool>& in) {
    Cut cut;
    cut.net = net;
    cut.u = u;
    cut.v = v;
    for (size_t w = 0; w < in.size(); ++w)
        if (in[w]) cut.inside.push_back(static_cast<int>(w));
    for (size_t e = 0; e < P.edges.size(); ++e)
        if (in[P.edges[e].a] != in[P.edges[e].b]) cut.edges.push_back(static_cast<int>(e));
    std::set<int> outside;
    for (auto& [a, b] : P.touch)
        if (in[a] != in[b]) outside.insert(in[a] ? b : a);
    cut.outside.assign(outside.begin(), outside.end());
    return cut;
}

std::vector<Cut> Pieces::cuts() const {
    const int V = static_cast<int>(P.nodes.size());
    std::vector<int> parent(V);
    std::iota(parent.begin(), parent.end(), 0);
    auto find = [&](int a) {
        while (parent[a] != a) a = parent[a] = parent[parent[a]];
        return a;
    };
    auto join = [&](int a, int b) { parent[find(a)] = find(b); };
    for (size_t e = 0; e < P.edges.size(); ++e)
        if (on[e]) join(P.edges[e].a, P.edges[e].b);
    for (auto& [a, b] : P.touch)
        if (net[a] && net[b]) join(a, b);

    // Arcs by node, for the bottleneck search.
    std::vector<std::vector<int>> next(V);
    for (auto& e : P.edges) {
        next[e.a].push_back(e.b);
        next[e.b].push_back(e.a);
    }
    for (auto& [a, b] : P.touch) {
        next[a].push_back(b);
        next[b].push_back(a);
    }

    std::map<int, std::map<int, std::vector<int>>> pieces;  // net -> root -> nodes, ascending
    for (int v = 0; v < V; ++v)
        if (net[v]) pieces[net[v]][find(v)].push_back(v);
    std::vector<Cut> out;
    std::set<std::pair<int, std::vector<int>>> made;
    auto add = [&](Cut cut) {
        if (made.insert({cut.net, cut.inside}).second) out.push_back(std::move(cut));
    };
    for (auto& [n, by_root] : pieces) {
        if (by_root.size() < 2) continue;
        std::vector<const std::vector<int>*> parts;
        for (auto& [r, nodes] : by_root) parts.push_back(&nodes);
        // The piece with a fixed node, else the largest, is the anchor; every other piece is cut
        // against it, and the anchor against the largest of the others.
        auto rank = [&](const std::vector<int>& nodes) {
            bool has_fixed = std::any_of(nodes.begin(), nodes.end(), [&](int v) { return P.nodes[v].net != 0; });
            return std::make_pair(has_fixed, nodes.size());
        };
        size_t anchor = 0;
        for (size_t i = 1; i < parts.size(); ++i)
            if (rank(*parts[i]) > rank(*parts[anchor])) anchor = i;
        auto pick = [&](const std::vector<int>& nodes) {
            for (int v : nodes)
                if (P.nodes[v].net) return v;
            for (int v : nodes)
                if (preferred[v]) return v;
            return nodes.front();
        };
        size_t other = anchor == 0 ? 1 : 0;
        for (size_t i = 0; i < parts.size(); ++i)
            if (i != anchor && parts[i]->size() > parts[other]->size()) other = i;

        // Each piece against the anchor: the piece itself as the inside.
        for (size_t i = 0; i < parts.size(); ++i) {
            std::vector<bool> in(V, false);
            for (int v : *parts[i]) in[v] = true;
            add(make_cut(P, n, pick(*parts[i]), pick(*parts[i == anchor ? other : anchor]), in));
        }

        // And the narrowest crossing between each piece and the anchor: a least cut over unit arcs,
        // with every piece of the net kept whole and the nodes that cannot take the net left out. Any
        // inside gives a valid cut; a narrow one tells the solver where the net must cross.
        std::vector<int> piece(V, -1);
        for (size_t i = 0; i < parts.size(); ++i)
            for (int v : *parts[i]) piece[v] = static_cast<int>(i);
        auto blocked = [&](int v) {
            return (P.nodes[v].net && P.nodes[v].net != n) || (net[v] && net[v] != n && preferred[v]);
        };
        // Unit capacities on both directions of every arc; a piece is one vertex.
        auto vertex = [&](int v) { return piece[v] >= 0 ? V + piece[v] : v; };
        std::vector<std::vector<int>> adjacent(V + parts.size());
        for (int a = 0; a < V; ++a) {
            if (blocked(a)) continue;
            for (int b : next[a]) {
                if (blocked(b) || vertex(a) == vertex(b)) continue;
                adjacent[vertex(a)].push_back(vertex(b));
            }
        }
        for (size_t i = 0; i < parts.size(); ++i) {
            if (i == anchor) continue;
            const int source = V + static_cast<int>(i), sink = V + static_cast<int>(anchor);
            std::map<std::pair<int, int>, int> flow;
            auto residual = [&](int a, int b) { return 1 - flow[{a, b}] + flow[{b, a}]; };
            auto reach = [&](int from, std::vector<int>& via) {
                std::vector<bool> seen(adjacent.size(), false);
                std::vector<int> queue{from};
                seen[from] = true;
                via.assign(adjacent.size(), -1);
                for (size_t q = 0; q < queue.size(); ++q)
                    for (int b : adjacent[queue[q]])
                        if (!seen[b] && residual(queue[q], b) > 0) {
                            seen[b] = true;
                            via[b] = queue[q];
                            queue.push_back(b);
                        }
                return seen;
            };
            std::vector<int> via;
            for (int rounds = 0; rounds < 64; ++rounds) {
                if (!reach(source, via)[sink]) break;
                for (int b = sink; b != source; b = via[b]) {
                    int a = via[b];
                    if (flow[{b, a}] > 0) --flow[{b, a}];
                    else ++flow[{a, b}];
                }
            }
            std::vector<bool> side = reach(source, via);
            if (side[sink]) continue;  // wider than the search goes: the piece's own cut stands
            std::vector<bool> in(V, false);
            for (int v = 0; v < V; ++v) in[v] = !blocked(v) && side[vertex(v)];
            add(make_cut(P, n, pick(*parts[i]), pick(*parts[anchor]), in));
        }
    }
    return out;
}

}  // namespace

void check_cut(const Problem& P, const Cut& cut, const std::string& where) {
    const int V = static_cast<int>(P.nodes.size()), K = static_cast<int>(P.nets.size());
    auto refuse = [&](const std::string& why) { throw InputError(where, 0, why); };
    if (cut.net < 1 || cut.net > K) refuse("net " + std::to_string(cut.net) + " is out of range");
    auto ascending = [&](const std::vector<int>& list, int size, const char* name) {
        for (size_t i = 0; i < list.size(); ++i) {
            if (list[i] < 0 || list[i] >= size) refuse(std::string(name) + " holds " + std::to_string(list[i]) + ", out of range");
            if (i && list[i] <= list[i - 1]) refuse(std::string(name) + " is not ascending");
        }
    };
    ascending(cut.inside, V, "inside");
    ascending(cut.edges, static_cast<int>(P.edges.size()), "edges");
    ascending(cut.outside, V, "outside");
    if (cut.u < 0 || cut.u >= V || cut.v < 0 || cut.v >= V) refuse("u or v is out of range");
    std::vector<bool> in(V, false);
    for (int v : cut.inside) in[v] = true;
    if (!in[cut.u]) refuse("u is not inside");
    if (in[cut.v]) refuse("v is inside");
    const Cut expected = make_cut(P, cut.net, cut.u, cut.v, in);
    if (expected.edges != cut.edges) refuse("edges differ from the edges that leave inside");
    if (expected.outside != cut.outside) refuse("outside differs from the touching pairs that leave inside");
}

Solution solve(const Problem& P, const CellSpec& C, const SolveOptions& options) {
    auto t0 = std::chrono::steady_clock::now();
    Solution S;
    S.rlimit_given = C.rlimit;
    S.connectivity = options.connectivity;
    S.scheme = Scheme::whole;
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
    z3::context c;
    Encoding E(c, P);
    E.build(options.connectivity);
    const bool lazy = options.connectivity == Connectivity::cuts;
    for (size_t i = 0; i < options.pool.size(); ++i) check_cut(P, options.pool[i], "cut pool, cut " + std::to_string(i));
    S.cuts = options.pool;

    // Nodes whose net the placement forces are the best ends of a cut.
    auto preferred = [&](const z3::model& m) {
        std::vector<bool> out(P.nodes.size(), false);
        for (size_t d = 0; d < P.devices.size(); ++d)
            for (size_t j = 0; j < P.devices[d].places.size(); ++j)
                if (m.eval(E.place[d][j], true).is_true()) {
                    const Place& p = P.devices[d].places[j];
                    out[p.gate_node] = out[p.left_node] = out[p.right_node] = true;
                }
        return out;
    };
    auto nets_of = [&](const z3::model& m) {
        std::vector<int> net(E.V, 0);
        for (int v = 0; v < E.V; ++v)
            for (int n = 1; n <= E.K; ++n)
                if (m.eval(E.is(v, n), true).is_true()) net[v] = n;
        return net;
    };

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
    // A check counts only once its solution is connected: while a net is in pieces, its cuts join
    // the pool and the check is repeated under the same bound.
    std::unique_ptr<z3::model> best;
    // The cuts also go to `also` (the master), where they hold as well.
    z3::solver* also = nullptr;
    auto check = [&](z3::solver& s, const z3::expr_vector& a, const char* what) {
        for (;;) {
            budget(s, what);
            z3::check_result r = s.check(a);
            spent = rlimit_count(s.statistics());
            if (r == z3::unknown)
                throw SolveError(C.name + ": z3 ended unknown (" + s.reason_unknown() + ") in " + what + " after rlimit count " +
                                 std::to_string(spent) + " of " + std::to_string(C.rlimit) + "; nothing written");
            if (r == z3::unsat) return false;
            z3::model m = s.get_model();
            std::vector<Cut> cuts;
            if (lazy) {
                Pieces pieces{P, nets_of(m), {}, preferred(m)};
                for (auto& e : E.on) pieces.on.push_back(m.eval(e, true).is_true());
                cuts = pieces.cuts();
            }
            if (cuts.empty()) {
                best = std::make_unique<z3::model>(m);
                return true;
            }
            ++S.rounds;
            for (auto& cut : cuts) {
                s.add(E.clause(cut));
                if (also && also != &s) also->add(E.clause(cut));
                S.cuts.push_back(std::move(cut));
            }
        }
    };
    z3::solver sol(c, "QF_FD");
    if (options.scheme == Scheme::master && !options.fixed) {
        // The placement cuts are only as strong as the cores are small.
        z3::params p(c);
        p.set("core.minimize", true);
        sol.set(p);
    }
    for (unsigned j = 0; j < E.hard.size(); ++j) sol.add(E.hard[j]);
    for (auto& cut : S.cuts) sol.add(E.clause(cut));

    auto truth = [&](const z3::expr& e) { return best->eval(e, true).is_true(); };
    auto take = [&]() {
        S.net.clear(), S.on.clear(), S.flag.clear(), S.place.clear(), S.flip.clear(), S.access.clear();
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
    };
    // The least and the sum of the input pins' access counts in the last solution taken.
    auto counts = [&]() {
        long least = E.per_pin.empty() ? 0 : -1, sum = 0;
        for (auto& pts : E.per_pin) {
            long count = 0;
            for (unsigned j = 0; j < pts.size(); ++j) count += truth(pts[j]);
            least = least < 0 ? count : std::min(least, count);
            sum += count;
        }
        return std::make_pair(least, sum);
    };
    auto one = [&](const z3::expr& bound) {
        z3::expr_vector a(c);
        a.push_back(bound);
        return a;
    };
    auto seconds = [&]() { return std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count(); };

    // A FIXED ASSIGNMENT: one feasibility check
    if (options.fixed) {
        const Fixed& F = *options.fixed;
        // Each part of the assignment stands behind a literal of its own, so that the unsat core of an
        // infeasible one names the devices (and the width or the routing) that it needs.
        z3::expr_vector assumed(c);
        std::vector<std::string> names;
        for (auto& [name, condition] : E.fixed(F)) {
            z3::expr label = c.bool_const(("fixed_" + name).c_str());
            sol.add(z3::implies(label, condition));
            assumed.push_back(label);
            names.push_back(name);
        }
        bool ok = check(sol, assumed, F.routing ? "the known layout's check" : "the routing call");
        if (!ok) {
            z3::expr_vector core = sol.unsat_core();
            for (unsigned j = 0; j < core.size(); ++j)
                for (unsigned k = 0; k < assumed.size(); ++k)
                    if (z3::eq(core[j], assumed[k])) S.core.push_back(names[k]);
        }
        S.rlimit_used = spent;
        S.result = F.routing ? (ok ? "accepted" : "refused") : (ok ? "routed" : "unroutable");
        S.sites = F.width;
        if (ok) {
            take();
            auto [least, sum] = counts();
            S.levels = {{"width_sites", F.width, "min"}, {"least_access", least, "max"}, {"sum_access", sum, "max"}};
        }
        S.seconds = seconds();
        return S;
    }

    // PLACEMENT FIRST (architecture section 3)
    // The master holds the whole problem but connectivity, which it meets only through the pooled
    // cuts and the density bound, so that its access is a bound from the placement. Each placement
    // it proposes gets a routing call on `sol` (the placement behind one assumption a device); a
    // placement that does not route, or does not beat the best access found, is cut from the master
    // by the unsat core of that call.
    if (options.scheme == Scheme::master && lazy) {
        S.scheme = Scheme::master;
        z3::solver master(c, "QF_FD");
        for (unsigned j = 0; j < E.hard.size(); ++j) master.add(E.hard[j]);
        for (auto& cut : S.cuts) master.add(E.clause(cut));
        also = &master;
        const int D = static_cast<int>(P.devices.size());
        auto cut_of = [&](const PlacementCut& pc) {
            z3::expr_vector any(c);
            for (auto& a : pc.devices) any.push_back(!E.at(a.device, a.place, a.flip));
            if (pc.width) any.push_back(E.ge(pc.width + 1));
            if (pc.least >= 0) any.push_back(!E.better(pc.least, pc.sum));
            return z3::mk_or(any);
        };
        for (auto& pc : options.placement_pool) {
            master.add(cut_of(pc));
            S.placement_cuts.push_back(pc);
        }
        bool have = false;
        double master_seconds = 0;
        long least = 0, sum = 0;
        int width = 0;
        for (int w = 1; w <= P.max_sites && !have; ++w) {
            for (;;) {
                z3::expr_vector a(c);
                a.push_back(!E.ge(w + 1));
                if (have) a.push_back(E.better(least, sum));
                budget(master, "the master");
                const double m0 = seconds();
                z3::check_result r = master.check(a);
                master_seconds = seconds() - m0;
                spent = rlimit_count(master.statistics());
                if (r == z3::unknown)
                    throw SolveError(C.name + ": z3 ended unknown (" + master.reason_unknown() + ") in the master at " + std::to_string(w) +
                                     " sites after rlimit count " + std::to_string(spent) + " of " + std::to_string(C.rlimit) + "; nothing written");
                if (r == z3::unsat) {
                    if (options.trace)
                        std::cerr << "elgen: the master has no placement left at " << w << " sites" << (have ? " above the best access" : "")
                                  << ", rlimit count " << spent << ", " << seconds() << " s\n";
                    break;
                }
                ++S.master_calls;
                if (!S.width_bound) S.width_bound = w;
                z3::model m = master.get_model();
                // The placement, each device behind a label of its own.
                std::vector<PlacementCut::At> placed;
                z3::expr_vector labels(c);
                for (int d = 0; d < D; ++d) {
                    PlacementCut::At at{d, -1, m.eval(E.flip[d], true).is_true()};
                    for (size_t j = 0; j < E.place[d].size(); ++j)
                        if (m.eval(E.place[d][j], true).is_true()) at.place = static_cast<int>(j);
                    placed.push_back(at);
                    z3::expr label = c.bool_const(("call_" + std::to_string(S.master_calls) + "_" + P.devices[d].device->name).c_str());
                    sol.add(z3::implies(label, E.at(d, at.place, at.flip)));
                    labels.push_back(label);
                }
                if (options.trace) {
                    std::cerr << "elgen: master call " << S.master_calls << " at " << w << " sites, after " << seconds() << " s, places";
                    for (auto& at : placed)
                        std::cerr << " " << P.devices[at.device].device->name << "@" << P.devices[at.device].places[at.place].gate_column << (at.flip ? "f" : "");
                    std::cerr << "\n";
                }
                z3::expr wide_label = c.bool_const(("call_" + std::to_string(S.master_calls) + "_width").c_str());
                sol.add(z3::implies(wide_label, !E.ge(w + 1)));
                // Route, and while it routes, raise the best access on this placement.
                for (;;) {
                    z3::expr_vector assumed = labels;
                    assumed.push_back(wide_label);
                    z3::expr better_label = c.bool_const(("call_" + std::to_string(S.master_calls) + "_better_" + std::to_string(least) + "_" +
                                                          std::to_string(sum) + (have ? "" : "_any")).c_str());
                    if (have) {
                        sol.add(z3::implies(better_label, E.better(least, sum)));
                        assumed.push_back(better_label);
                    }
                    ++S.routing_calls;
                    if (check(sol, assumed, "a routing call")) {
                        if (options.trace) std::cerr << "elgen: master call " << S.master_calls << " at " << w << " sites routes, " << seconds() << " s\n";
                        have = true;
                        width = w;
                        take();
                        std::tie(least, sum) = counts();
                        if (E.per_pin.empty()) break;  // nothing to raise: the first routed placement is the optimum
                        continue;
                    }
                    z3::expr_vector core = sol.unsat_core();
                    PlacementCut pc;
                    for (unsigned j = 0; j < core.size(); ++j) {
                        for (int d = 0; d < D; ++d)
                            if (z3::eq(core[j], labels[d])) pc.devices.push_back(placed[d]);
                        if (z3::eq(core[j], wide_label)) pc.width = w;
                        if (have && z3::eq(core[j], better_label)) pc.least = least, pc.sum = sum;
                    }
                    std::sort(pc.devices.begin(), pc.devices.end(), [](auto& x, auto& y) { return x.device < y.device; });
                    if (options.trace)
                        std::cerr << "elgen: master call " << S.master_calls << " at " << w << " sites (master " << master_seconds << " s): " << (pc.least >= 0 ? "no better access" : "unroutable")
                                  << ", cut names " << pc.devices.size() << " devices" << (pc.width ? " and the width" : "") << ", " << S.cuts.size()
                                  << " connectivity cuts, rlimit count " << spent << ", " << seconds() << " s\n";
                    master.add(cut_of(pc));
                    S.placement_cuts.push_back(pc);
                    break;
                }
                if (have && E.per_pin.empty()) break;
            }
        }
        if (!have) throw SolveError(C.name + ": the grid problem is infeasible at up to " + std::to_string(P.max_sites) + " sites: no placement routes");
        also = nullptr;
        S.rlimit_used = spent;
        S.sites = width;
        S.levels = {{"width_sites", width, "min"}, {"least_access", least, "max"}, {"sum_access", sum, "max"}};

        // RE-PROOF, stage by stage in fresh solvers: the solution, every variable fixed, accepted
        // with every net in one piece; every connectivity cut by its form; every placement cut
        // against its own condition (no routing, or no access above its best, under its literals,
        // every other device free); then the master with every cut, unsat below the width and for a
        // better access.
        {
            Fixed whole_layout;
            whole_layout.width = width;
            whole_layout.place = S.place;
            whole_layout.flip = S.flip;
            whole_layout.routing = true;
            whole_layout.net = S.net;
            whole_layout.on = S.on;
            whole_layout.flag = S.flag;
            z3::solver accept(c, "QF_FD");
            for (unsigned j = 0; j < E.hard.size(); ++j) accept.add(E.hard[j]);
            z3::expr_vector all(c);
            for (auto& [name, condition] : E.fixed(whole_layout)) all.push_back(condition);
            if (!check(accept, all, "the re-proof's check of the solution"))
                throw SolveError(C.name + ": the re-proof refuses the solution as a whole layout; nothing written");
        }
        for (size_t i = 0; i < S.cuts.size(); ++i) check_cut(P, S.cuts[i], C.name + ": cut " + std::to_string(i));
        z3::solver again(c, "QF_FD");
        for (unsigned j = 0; j < E.hard.size(); ++j) again.add(E.hard[j]);
        for (auto& cut : S.cuts) again.add(E.clause(cut));
        const size_t before = S.cuts.size();
        for (size_t i = 0; i < S.placement_cuts.size(); ++i) {
            const PlacementCut& pc = S.placement_cuts[i];
            z3::expr_vector a(c);
            for (auto& at : pc.devices) a.push_back(E.at(at.device, at.place, at.flip));
            if (pc.width) a.push_back(!E.ge(pc.width + 1));
            if (pc.least >= 0) a.push_back(E.better(pc.least, pc.sum));
            if (check(again, a, "the re-proof of a placement cut"))
                throw SolveError(C.name + ": the re-proof routes placement cut " + std::to_string(i) + "; nothing written");
        }
        for (size_t i = before; i < S.cuts.size(); ++i) check_cut(P, S.cuts[i], C.name + ": cut " + std::to_string(i));
        z3::solver whole(c, "QF_FD");
        for (unsigned j = 0; j < E.hard.size(); ++j) whole.add(E.hard[j]);
        for (auto& cut : S.cuts) whole.add(E.clause(cut));
        for (auto& pc : S.placement_cuts) whole.add(cut_of(pc));
        z3::expr narrower = width > 1 ? !E.ge(width) : c.bool_val(false);
        whole.add(narrower || (E.width_is(width) && E.better(least, sum)));
        budget(whole, "the re-proof of the master");
        z3::check_result r = whole.check();
        spent = rlimit_count(whole.statistics());
        S.rlimit_reproof = spent - S.rlimit_used;
        if (r == z3::unknown)
            throw SolveError(C.name + ": z3 ended unknown (" + whole.reason_unknown() + ") in the re-proof of the master; nothing written");
        if (r == z3::sat) throw SolveError(C.name + ": the re-proof's master has a placement the search did not decide; nothing written");
        S.reproof = "unsat";
        S.seconds = seconds();
        return S;
    }

    // LEVELS
    // Lexicographic, level by level on one finite-domain solver: each level's optimum is the last
    // satisfiable bound, and the unsatisfiable bound after it is its proof.
    int best_w = 0;
    for (int k = 1; k <= P.max_sites && !best_w; ++k)
        if (check(sol, one(!E.ge(k + 1)), "the width level")) best_w = k;
    if (!best_w) throw SolveError(C.name + ": the grid problem is infeasible at up to " + std::to_string(P.max_sites) + " sites");
    sol.add(!E.ge(best_w + 1));
    int best_least = 0;
    if (!E.per_pin.empty()) {
        while (check(sol, one(E.least_at_least(best_least + 1)), "the least access level")) ++best_least;
        sol.add(E.least_at_least(best_least));
    }
    int best_sum = 0;
    for (auto& [ok, i] : E.points) best_sum += truth(ok);
    if (!E.per_pin.empty())
        while (check(sol, one(z3::atleast(E.all_points, best_sum + 1)), "the sum access level")) {
            best_sum = 0;
            for (auto& [ok, i] : E.points) best_sum += truth(ok);
        }
    S.rlimit_used = spent;
    S.sites = best_w;
    S.levels = {{"width_sites", best_w, "min"}, {"least_access", best_least, "max"}, {"sum_access", best_sum, "max"}};
    take();

    // RE-PROOF
    // A fresh solver holds every cut of the pool, each checked by its form, and must find nothing
    // better than the optimum, taking further cuts while a better solution is in pieces.
    z3::solver again(c, "QF_FD");
    for (unsigned j = 0; j < E.hard.size(); ++j) again.add(E.hard[j]);
    for (size_t i = 0; i < S.cuts.size(); ++i) {
        check_cut(P, S.cuts[i], C.name + ": cut " + std::to_string(i));
        again.add(E.clause(S.cuts[i]));
    }
    z3::expr narrower = best_w > 1 ? !E.ge(best_w) : c.bool_val(false);
    z3::expr better = narrower;
    if (!E.per_pin.empty())
        better = better || (E.width_is(best_w) && (E.least_at_least(best_least + 1) ||
                                                   (E.least_at_least(best_least) && z3::atleast(E.all_points, best_sum + 1))));
    again.add(better);
    const size_t before = S.cuts.size();
    const bool found = check(again, z3::expr_vector(c), "the re-proof");
    for (size_t i = before; i < S.cuts.size(); ++i) check_cut(P, S.cuts[i], C.name + ": cut " + std::to_string(i));
    // z3 counts resources a context, so the re-proof's own count is what it adds to the solve's.
    S.rlimit_reproof = spent - S.rlimit_used;
    if (found) throw SolveError(C.name + ": the re-proof found a better solution than z3's optimum; nothing written");
    S.reproof = "unsat";
    S.seconds = seconds();
    return S;
}

}  // namespace elgen
