#include "problem.hpp"

#include <algorithm>
#include <cstdio>
#include <map>
#include <sstream>

#include "error.hpp"

namespace elgen {

int Problem::net_id(const std::string& name) const {
    for (size_t i = 0; i < nets.size(); ++i)
        if (nets[i] == name) return static_cast<int>(i) + 1;
    return 0;
}

namespace {

Coord ceil_div(Coord a, Coord b) { return (a + b - 1) / b; }

struct Builder {
    const Rules& R;
    const CellSpec& C;
    const Netlist& N;
    Problem P;

    // TEMPLATE GEOMETRY (nm)
    Coord site = 0, half = 0, pitch = 0, height = 0;
    Coord hn = 0;          // half a li1 node
    Coord he = 0;          // half a contact's li1 extension along x
    Coord lis = 0;         // li.3
    Coord rail_li = 0;     // half the li1 rail
    std::vector<Coord> rows;
    Coord n_licon0 = 0, n_licon1 = 0, p_licon0 = 0, p_licon1 = 0;
    Coord pc_li0 = 0, pc_li1 = 0;  // li1 of a poly contact, in y
    int pc_level = 0;
    int m_lo = 0, m_hi = 0, k_lo = 0, k_hi = 0, tracks = 0;

    std::map<std::pair<int, int>, int> li;     // (level, m) -> node
    std::map<int, int> poly;                   // column -> node
    std::map<std::pair<int, int>, int> met;    // (level, track) -> node
    std::map<std::pair<int, int>, int> vert;   // (level, m) -> edge up to level + 1
    std::map<std::pair<int, int>, int> tie;    // (row 0 n / 1 p, m) -> edge
    std::map<std::pair<int, int>, int> ext;    // (row, m) -> flag: wide contact cover
    std::map<std::pair<int, int>, int> tall;   // (row, m) -> flag: tall contact cover
    std::map<int, int> licon;                  // poly column -> edge
    std::map<std::pair<int, int>, int> via;    // (level, track) -> edge
    std::map<std::pair<int, int>, int> wire;   // (level, track) -> edge to track + 1
    std::map<std::pair<int, int>, int> rise;   // (level, track) -> met1 edge to level + 1
    int rail_g = 0, rail_p = 0;

    Builder(const Rules& r, const CellSpec& c, const Netlist& n) : R(r), C(c), N(n) {}

    [[noreturn]] void unsupported(const std::string& what) const {
        throw InputError(R.file, 0, "the grid model does not support this table: " + what);
    }

    int sites_for(Coord right) const { return static_cast<int>(std::max<Coord>(1, ceil_div(right, site))); }
    Coord col_x(int k) const { return R.tmpl("column_x0") + k * pitch; }
    Coord track_x(int i) const { return R.tmpl("vert_track_x0") + i * R.tmpl("vert_track_pitch"); }

    int add_node(std::string name, Layer layer, Coord x, Coord y, int min_sites, int net = 0, int level = -1, int pos = -1) {
        P.nodes.push_back({std::move(name), layer, x, y, min_sites, net, level, pos});
        return static_cast<int>(P.nodes.size()) - 1;
    }
    int add_edge(std::string name, int a, int b, int min_sites) {
        P.edges.push_back({std::move(name), a, b, std::max({min_sites, P.nodes[a].min_sites, P.nodes[b].min_sites})});
        return static_cast<int>(P.edges.size()) - 1;
    }
    int add_flag(std::string name, int min_sites, int node, bool wide) {
        P.flags.push_back({std::move(name), min_sites, node, wide});
        return static_cast<int>(P.flags.size()) - 1;
    }
    static Lit U(int n, bool s = true) { return {Lit::used, n, s}; }
    static Lit O(int e, bool s = true) { return {Lit::on, e, s}; }
    static Lit F(int f, bool s = true) { return {Lit::flag, f, s}; }
    void clause(Clause c) { P.clauses.push_back(std::move(c)); }

    void geometry();
    void nets();
    void grid();
    void spacing();
    void devices();
    void access();
    void tap();
    void clusters();
};

void Builder::geometry() {
    site = R.tmpl("site_width");
    pitch = R.tmpl("column_pitch");
    half = pitch / 2;
    height = R.tmpl("height");
    hn = R.rule("li_width") / 2;
    lis = R.rule("li_space");
    he = R.rule("licon_size") / 2 + R.rule("li_enc_licon_end");
    rail_li = R.tmpl("rail_li1_width") / 2;
    rows = R.access_rows;
    if (pitch % 2 || R.tmpl("column_x0") != half || site % half || R.tmpl("vert_track_x0") % half || R.tmpl("vert_track_pitch") % half)
        unsupported("columns, tracks and sites must lie on one half-column grid");
    if (R.rule("li_width") < R.rule("mcon_size")) unsupported("a li1 node must hold an mcon");

    // li1 on the half-column grid: neighbours overlap, two apart must be filled, three apart are free.
    if (2 * hn <= half) unsupported("li1 nodes one half-column apart must overlap");
    if (3 * half - 2 * hn < lis) unsupported("li1 nodes three half-columns apart must keep li.3");
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        if (rows[j + 1] - rows[j] - 2 * hn < lis) unsupported("access rows closer than li.3 between li1 nodes");
    if (rows.front() - hn - rail_li < lis) unsupported("the lowest access row is closer than li.3 to the rail");
    if (height - rail_li - rows.back() - hn < lis) unsupported("the highest access row is closer than li.3 to the rail");

    // Diffusion contacts: one licon a terminal, centred on the outer access row of its side, inside
    // the narrowest device (licon.5c).
    const Coord lic = R.rule("licon_size"), end = R.rule("li_enc_licon_end");
    n_licon0 = rows.front() - lic / 2;
    n_licon1 = n_licon0 + lic;
    p_licon0 = rows.back() - lic / 2;
    p_licon1 = p_licon0 + lic;
    if (n_licon0 < R.tmpl("ndiff_bottom") + R.rule("licon_enc_diff_end") ||
        n_licon1 > R.tmpl("ndiff_bottom") + R.min_w - R.rule("licon_enc_diff_end") ||
        p_licon1 > R.tmpl("pdiff_top") - R.rule("licon_enc_diff_end") || p_licon0 < R.tmpl("pdiff_top") - R.min_w + R.rule("licon_enc_diff_end"))
        unsupported("a licon on the outer access row must fit the narrowest device");
    if (2 * hn != lic) unsupported("a li1 node must cover a licon exactly");
    // A contact meets li.5 along x (a wide cover) or along y (a tall one); a rail tie is a strip from
    // the rail to the contact's node.
    if (n_licon0 - end - rail_li < lis || height - rail_li - (p_licon1 + end) < lis)
        unsupported("a tall contact cover must keep li.3 to the rail");
    if (4 * half - hn - he < lis) unsupported("a wide contact cover must keep li.3 to a node or tall cover two columns away");
    if (6 * half - 2 * he < lis) unsupported("wide contact covers three columns apart must keep li.3");
    if (2 * half - 2 * hn >= lis) unsupported("tall contact covers one column apart are expected to clash");
    if (rows[1] - hn - n_licon1 < lis || p_licon0 - (rows[rows.size() - 2] + hn) < lis)
        unsupported("a wide contact cover must keep li.3 to the next access row");
    if (rows[1] - hn - (n_licon1 + end) >= lis) unsupported("a tall contact cover is expected to come near the next access row");

    // Poly contact: li1 encloses it in y (li.5); its level is the access row whose node it overlaps.
    const Coord pcy = R.tmpl("polycont_y0");
    pc_li0 = pcy - R.rule("li_enc_licon_end");
    pc_li1 = pcy + lic + R.rule("li_enc_licon_end");
    pc_level = -1;
    for (size_t j = 0; j < rows.size(); ++j)
        if (rows[j] - hn <= pc_li0 && pc_li0 < rows[j] + hn) pc_level = static_cast<int>(j);
    if (pc_level < 1 || pc_level + 1 >= static_cast<int>(rows.size()))
        unsupported("the poly contact's li1 must start on an access row's node between two other rows");
    if (pc_li0 - (rows[pc_level - 1] + hn) < lis) unsupported("the poly contact's li1 must keep li.3 to the row below");
    if (pc_li1 > rows[pc_level + 1] + hn) unsupported("the poly contact's li1 reaches past the next row");

    // Poly in the contact row, one node a column.
    const Coord pw = R.rule("poly_width") / 2, pad = lic / 2 + R.rule("licon_enc_poly");
    if (pitch - 2 * pw >= R.rule("poly_space")) unsupported("poly lines one column apart are expected to clash");
    if (2 * pitch - pw - pad < R.rule("poly_space")) unsupported("a poly pad must keep poly.2 to a line two columns away");
    if (3 * pitch - 2 * pad < R.rule("poly_space") || 3 * pitch - lic < R.rule("licon_space") ||
        3 * pitch - 2 * (lic / 2 + R.rule("npc_enc_licon")) < R.rule("npc_space"))
        unsupported("poly contacts three columns apart must keep poly.2, licon.2 and npc.2");
    if (pitch - lic / 2 - pw < R.rule("licon_space_gate")) unsupported("a diffusion licon must keep licon.11 to the next gate");
    const Coord poly0 = pcy - R.rule("licon_enc_poly_end"), poly1 = pcy + lic + R.rule("licon_enc_poly_end");
    P.geo = {half, hn, he, n_licon0, n_licon1, p_licon0, p_licon1, pc_li0, pc_li1, poly0, poly1, rows};
    if (poly0 - R.tmpl("ndiff_top_max") < R.rule("poly_space_diff") || R.tmpl("pdiff_bottom_min") - poly1 < R.rule("poly_space_diff"))
        unsupported("the poly contact row must keep poly.4 to both diffusion rows");

    // met1 on the tracks of the access rows: via pads stretched along x (m1.5).
    const Coord vx = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon_end"), vy = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon");
    const Coord m1s = R.rule("met1_space"), wire_half = R.rule("met1_width") / 2, rail_m1 = R.tmpl("rail_met1_width") / 2;
    for (size_t j = 0; j + 1 < rows.size(); ++j) {
        if (rows[j + 1] - rows[j] - vy - wire_half < m1s) unsupported("a via pad must keep m1.2 to a wire on the next row");
        if (rows[j + 1] - rows[j] - R.rule("mcon_size") >= R.rule("mcon_space")) unsupported("vias on adjacent rows of one track are expected to clash (ct.2)");
    }
    if (rows.front() - vy - rail_m1 < m1s || height - rail_m1 - rows.back() - vy < m1s)
        unsupported("a via pad must keep m1.2 to the rails");
    if (R.tmpl("vert_track_pitch") - 2 * vx < m1s) unsupported("via pads on adjacent tracks must keep m1.2");
    // A rise is met1 on a track from one access row to the next, reaching rise_end past both.
    const Coord rise_end = R.tmpl("rise_end");
    if (R.tmpl("vert_track_pitch") - wire_half - vx < m1s) unsupported("a rise must keep m1.2 to a via pad on the next track");
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        if (rows[j + 1] - rows[j] - rise_end - vy < m1s || rows[j + 1] - rows[j] - rise_end - wire_half < m1s)
            unsupported("a rise must keep m1.2 to a via pad or a wire one row past its end");
    if (rows.front() - rise_end - rail_m1 < m1s || height - rail_m1 - rows.back() - rise_end < m1s)
        unsupported("a rise must keep m1.2 to the rails");
    const double pad_area = 2 * vx * 1e-3 * 2 * vy * 1e-3;  // um^2
    const double wire_area = (R.tmpl("vert_track_pitch") - 2 * vx) * 1e-3 * R.rule("met1_width") * 1e-3;
    if (pad_area + wire_area < R.met1_min_area) unsupported("a via pad and one wire must meet m1.6");
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        if (pad_area + (rows[j + 1] - rows[j] + rise_end - vy) * 1e-3 * R.rule("met1_width") * 1e-3 < R.met1_min_area)
            unsupported("a via pad and one rise must meet m1.6");
    if ((2 * hn + 2 * half) * 1e-3 * R.rule("li_width") * 1e-3 < R.li_min_area) unsupported("a via's li1 landing must meet li.6");
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        if ((rows[j + 1] - rows[j] + 2 * hn) * 1e-3 * R.rule("li_width") * 1e-3 < R.li_min_area)
            unsupported("a via's li1 strip to the next row must meet li.6");
}

void Builder::nets() {
    P.nets = {"VGND", "VPWR"};
    auto add = [&](const std::string& n) {
        if (n == "VNB" || n == "VPB") return;
        if (!P.net_id(n)) P.nets.push_back(n);
    };
    for (auto& p : N.ports) add(p);
    for (auto& d : N.devices)
        for (auto* n : {&d.gate, &d.source, &d.drain}) add(*n);
    for (auto& i : C.inputs) {
        int id = P.net_id(i);
        if (!id) throw InputError(C.file, 0, "input " + i + " is no net of the cell");
        P.inputs.push_back(id);
    }
}

void Builder::grid() {
    const int S = P.max_sites;
    rail_g = add_node("rail:VGND", Layer::rail, 0, 0, 1, 1);
    rail_p = add_node("rail:VPWR", Layer::rail, 0, height, 1, 2);

    // li1 nodes
    m_lo = static_cast<int>(ceil_div(hn + lis / 2, half));
    m_hi = static_cast<int>((S * site - hn - lis / 2) / half);
    for (size_t j = 0; j < rows.size(); ++j)
        for (int m = m_lo; m <= m_hi; ++m) {
            Coord x = m * half;
            li[{static_cast<int>(j), m}] = add_node("li1:" + std::to_string(j) + ":" + std::to_string(m), Layer::li1, x, rows[j],
                                                   sites_for(x + hn + lis / 2), 0, static_cast<int>(j), m);
        }
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        for (int m = m_lo; m <= m_hi; ++m) {
            int e = add_edge("vert:" + std::to_string(j) + ":" + std::to_string(m), li[{static_cast<int>(j), m}],
                             li[{static_cast<int>(j) + 1, m}], 1);
            vert[{static_cast<int>(j), m}] = e;
            P.kinds.vertical.push_back(e);
        }

    // Contact covers (wide or tall) and rail ties at contact columns (odd half-columns).
    const int top = static_cast<int>(rows.size()) - 1;
    for (int m = m_lo; m <= m_hi; ++m) {
        if (m % 2 == 0) continue;
        Coord x = m * half;
        if (x - he < lis / 2 || sites_for(x + he + lis / 2) > S) continue;
        for (int row : {0, 1}) {
            int level = row == 0 ? 0 : top;
            std::string side = std::string(row ? "p" : "n") + ":" + std::to_string(m);
            ext[{row, m}] = add_flag("ext:" + side, sites_for(x + he + lis / 2), li[{level, m}], true);
            clause({F(ext[{row, m}], false), U(li[{level, m}])});
            tall[{row, m}] = add_flag("tall:" + side, P.nodes[li[{level, m}]].min_sites, li[{level, m}], false);
            clause({F(tall[{row, m}], false), U(li[{level, m}])});
            int e = add_edge("tie:" + side, li[{level, m}], row ? rail_p : rail_g, 1);
            tie[{row, m}] = e;
            P.kinds.tie.push_back(e);
        }
    }

    // Poly nodes in the contact row and their licons.
    const Coord pw = R.rule("poly_width") / 2, lic = R.rule("licon_size");
    const Coord pad = lic / 2 + R.rule("licon_enc_poly"), npc = lic / 2 + R.rule("npc_enc_licon");
    const Coord pcy = R.tmpl("polycont_y0");
    k_lo = 0;
    while (col_x(k_lo) - pw < R.rule("poly_space") / 2) ++k_lo;
    k_hi = k_lo;
    while (sites_for(col_x(k_hi + 1) + pw + R.rule("poly_space") / 2) <= S) ++k_hi;
    for (int k = k_lo; k <= k_hi; ++k)
        poly[k] = add_node("poly:" + std::to_string(k), Layer::poly, col_x(k), pcy + lic / 2,
                           sites_for(col_x(k) + pw + R.rule("poly_space") / 2), 0, -1, k);
    for (int k = k_lo; k <= k_hi; ++k) {
        Coord x = col_x(k);
        int m = 2 * k + 1;
        if (x - pad < R.rule("poly_space") / 2 || x - npc < R.rule("npc_space") / 2) continue;
        if (!li.count({pc_level, m})) continue;
        int need = std::max(sites_for(x + pad + R.rule("poly_space") / 2), sites_for(x + npc + R.rule("npc_space") / 2));
        if (need > S) continue;
        licon[k] = add_edge("licon:" + std::to_string(k), poly[k], li[{pc_level, m}], need);
        P.kinds.licon.push_back(licon[k]);
    }

    // met1 nodes on the tracks of the access rows, vias to li1, wires along the rows.
    const Coord vx = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon_end");
    tracks = 0;
    while (sites_for(track_x(tracks) + vx + R.rule("met1_space") / 2) <= S) ++tracks;
    for (size_t j = 0; j < rows.size(); ++j)
        for (int i = 0; i < tracks; ++i) {
            Coord x = track_x(i);
            met[{static_cast<int>(j), i}] = add_node("met1:" + std::to_string(j) + ":" + std::to_string(i), Layer::met1, x, rows[j],
                                                    sites_for(x + vx + R.rule("met1_space") / 2), 0, static_cast<int>(j), i);
            int m = static_cast<int>(x / half);
            if (li.count({static_cast<int>(j), m})) {
                int e = add_edge("via:" + std::to_string(j) + ":" + std::to_string(i), li[{static_cast<int>(j), m}],
                                 met[{static_cast<int>(j), i}], 1);
                via[{static_cast<int>(j), i}] = e;
                P.kinds.via.push_back(e);
            }
        }
    for (size_t j = 0; j < rows.size(); ++j)
        for (int i = 0; i + 1 < tracks; ++i) {
            int e = add_edge("wire:" + std::to_string(j) + ":" + std::to_string(i), met[{static_cast<int>(j), i}],
                             met[{static_cast<int>(j), i + 1}], 1);
            wire[{static_cast<int>(j), i}] = e;
            P.kinds.met1.push_back(e);
        }
    for (size_t j = 0; j + 1 < rows.size(); ++j)
        for (int i = 0; i < tracks; ++i) {
            int e = add_edge("rise:" + std::to_string(j) + ":" + std::to_string(i), met[{static_cast<int>(j), i}],
                             met[{static_cast<int>(j) + 1, i}], 1);
            rise[{static_cast<int>(j), i}] = e;
            P.kinds.rise.push_back(e);
        }
}

void Builder::spacing() {
    const int L = static_cast<int>(rows.size());
    auto has = [&](auto& map, auto key) { return map.count(key) > 0; };

    // LI1 ALONG A ROW (li.3): one apart touch, two apart need the one between
    for (int j = 0; j < L; ++j)
        for (int m = m_lo; m <= m_hi; ++m) {
            if (has(li, std::make_pair(j, m + 1))) P.touch.push_back({li[{j, m}], li[{j, m + 1}]});
            if (has(li, std::make_pair(j, m + 2))) clause({U(li[{j, m}], false), U(li[{j, m + 2}], false), U(li[{j, m + 1}])});
        }
    // LI1 VERTICAL EDGES: two apart need the one between
    for (int j = 0; j + 1 < L; ++j)
        for (int m = m_lo; m + 2 <= m_hi; ++m)
            clause({O(vert[{j, m}], false), O(vert[{j, m + 2}], false), O(vert[{j, m + 1}])});

    // CONTACT COVERS (li.3 next to li.5 shapes)
    for (int row : {0, 1}) {
        int level = row ? L - 1 : 0;
        int near = row ? L - 2 : 1;           // the access row a tall cover comes near
        int bridge_row = row ? L - 2 : 0;     // vertical edges between the two
        for (auto& [key, f] : ext) {
            if (key.first != row) continue;
            int m = key.second;
            for (int d : {-3, 3})
                if (has(li, std::make_pair(level, m + d)))
                    clause({F(f, false), U(li[{level, m + d}], false), U(li[{level, m + d / 3 * 2}])});
            if (has(ext, std::make_pair(row, m + 4))) clause({F(f, false), F(ext[{row, m + 4}], false), U(li[{level, m + 2}])});
        }
        for (auto& [key, e] : tie) {
            if (key.first != row) continue;
            int m = key.second;
            // Two strips to the rail one column apart, or a strip beside a tall cover, leave a notch.
            if (has(tie, std::make_pair(row, m + 2))) clause({O(e, false), O(tie[{row, m + 2}], false)});
            for (int d : {-2, 2})
                if (has(tall, std::make_pair(row, m + d))) clause({O(e, false), F(tall[{row, m + d}], false)});
        }
        for (auto& [key, f] : tall) {
            if (key.first != row) continue;
            int m = key.second;
            if (has(tall, std::make_pair(row, m + 2))) clause({F(f, false), F(tall[{row, m + 2}], false)});
            for (int d = -3; d <= 3; ++d) {
                if (!has(li, std::make_pair(near, m + d)) || std::abs(d) * half - 2 * hn >= lis) continue;
                clause({F(f, false), U(li[{near, m + d}], false), O(vert[{bridge_row, m}])});
            }
            for (int d : {-2, 2})
                if (has(vert, std::make_pair(bridge_row, m + d)))
                    clause({F(f, false), O(vert[{bridge_row, m + d}], false), O(vert[{bridge_row, m + d / 2}])});
        }
    }

    // POLY CONTACT LI1 against the row above (li.3 to a node 0.01 um away)
    const Coord gap_up = rows[pc_level + 1] - hn - pc_li1;
    if (gap_up < lis)
        for (auto& [k, e] : licon) {
            int m = 2 * k + 1;
            for (int d = -3; d <= 3; ++d) {
                if (!has(li, std::make_pair(pc_level + 1, m + d))) continue;
                if (std::abs(d) * half - 2 * hn >= lis) continue;
                clause({O(e, false), U(li[{pc_level + 1, m + d}], false), O(vert[{pc_level, m}])});
            }
            for (int d : {-2, 2})
                if (has(vert, std::make_pair(pc_level, m + d)))
                    clause({O(e, false), O(vert[{pc_level, m + d}], false), O(vert[{pc_level, m + d / 2}])});
        }

    // POLY: one column apart touch (poly.2); licons one or two columns apart clash (licon.2, npc.2)
    for (auto& [k, n] : poly)
        if (has(poly, k + 1)) P.touch.push_back({n, poly[k + 1]});
    for (auto& [k, e] : licon)
        for (int d : {1, 2})
            if (has(licon, k + d)) clause({O(e, false), O(licon[k + d], false)});

    // MET1: vias on adjacent rows of one track clash (ct.2 between their mcons, m1.2 between their pads
    // beside a rise); a via needs a wire or a rise (m1.6); a met1 node without a via has two met1 edges,
    // so that no met1 is drawn that ends on nothing
    for (auto& [key, e] : via)
        if (has(via, std::make_pair(key.first + 1, key.second))) clause({O(e, false), O(via[{key.first + 1, key.second}], false)});
    for (auto& [key, n] : met) {
        auto [j, i] = key;
        Clause around;
        for (int k : {i - 1, i})
            if (has(wire, std::make_pair(j, k))) around.push_back(O(wire[{j, k}]));
        for (int k : {j - 1, j})
            if (has(rise, std::make_pair(k, i))) around.push_back(O(rise[{k, i}]));
        Clause no_via = {U(n, false)};
        if (has(via, key)) {
            Clause c = around;
            c.insert(c.begin(), O(via[key], false));
            clause(c);
            no_via.push_back(O(via[key]));
        }
        for (size_t x = 0; x < std::max<size_t>(around.size(), 1); ++x) {
            Clause c = no_via;
            for (size_t y = 0; y < around.size(); ++y)
                if (y != x) c.push_back(around[y]);
            clause(c);
        }
    }
    // MET1 RINGS: wires and rises around a hole under m1.7 never close. The hole's area is taken with
    // a via pad on every node of the ring, the least it can be.
    {
        const Coord w = R.rule("met1_width"), pitch = R.tmpl("vert_track_pitch");
        const Coord vx = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon_end"), vy = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon");
        for (int a = 1; a <= 3; ++a)
            for (int b = 1; b + 0 < L; ++b) {
                for (int j = 0; j + b < L; ++j) {
                    const double width = (a * pitch - w) * 1e-3, height = (rows[j + b] - rows[j] - w) * 1e-3;
                    double hole = width * height;
                    const double corner = (vx - w / 2) * 1e-3 * (vy - w / 2) * 1e-3;
                    hole -= 4 * corner + 2 * (a - 1) * (2 * vx) * 1e-3 * (vy - w / 2) * 1e-3;
                    for (int k = 1; k < b; ++k) hole -= 2 * (vx - w / 2) * 1e-3 * (2 * vy) * 1e-3;
                    if (hole >= R.met1_min_hole) continue;
                    for (int i = 0; i + a < tracks; ++i) {
                        Clause open;
                        for (int k = i; k < i + a; ++k)
                            for (int row : {j, j + b}) open.push_back(O(wire[{row, k}], false));
                        for (int k = j; k < j + b; ++k)
                            for (int track : {i, i + a}) open.push_back(O(rise[{k, track}], false));
                        clause(open);
                    }
                }
            }
    }

    // A via lands on li1 that meets li.6: a bar three nodes long with its node anywhere in it, or a
    // strip up or down to the next row. With the neighbours a = m - 1, b = m + 1, c = m + 2 and
    // d = m - 2, (a and b) or (b and c) or (a and d) is (a or b) and (a or c) and (b or d).
    for (auto& [key, e] : via) {
        auto [j, i] = key;
        int m = static_cast<int>(track_x(i) / half);
        Clause strip = {O(e, false)};
        for (int k : {j - 1, j})
            if (has(vert, std::make_pair(k, m))) strip.push_back(O(vert[{k, m}]));
        auto node = [&](int at) { return has(li, std::make_pair(j, at)); };
        for (auto [x, y] : {std::make_pair(m - 1, m + 1), std::make_pair(m - 1, m + 2), std::make_pair(m + 1, m - 2)}) {
            Clause c = strip;
            if (node(x)) c.push_back(U(li[{j, x}]));
            if (node(y)) c.push_back(U(li[{j, y}]));
            clause(c);
        }
    }
}

void Builder::devices() {
    const int S = P.max_sites;
    const Coord hd = R.rule("licon_size") / 2 + R.rule("licon_enc_diff");
    const Coord nmax = R.tmpl("ndiff_top_max") - R.tmpl("ndiff_bottom"), pmax = R.tmpl("pdiff_top") - R.tmpl("pdiff_bottom_min");
    const int top = static_cast<int>(rows.size()) - 1;
    for (auto& d : N.devices) {
        PDevice pd;
        pd.device = &d;
        if (d.model == R.nfet) pd.row = 'n';
        else if (d.model == R.pfet) pd.row = 'p';
        else if (d.model == R.pfet_hvt) throw InputError(N.file, d.line, d.name + ": the grid model does not draw hvtp yet");
        else throw InputError(N.file, d.line, "model " + d.model + " is not a device of the template");
        if (d.l != R.rule("poly_width")) throw InputError(N.file, d.line, d.name + ": the grid model draws l = 0.15 um only");
        if (d.w < R.min_w) throw InputError(N.file, d.line, d.name + ": w below the template's least width 0.42 um");
        if (pd.row == 'n' && d.w > nmax) throw InputError(N.file, d.line, d.name + ": w is past the template's n row (ndiff_top_max)");
        if (pd.row == 'p' && d.w > pmax) throw InputError(N.file, d.line, d.name + ": w is past the template's p row (pdiff_bottom_min)");
        if (pd.row == 'n' && d.body != "VNB") throw InputError(N.file, d.line, d.name + ": an nfet's body must be VNB");
        if (pd.row == 'p' && d.body != "VPB") throw InputError(N.file, d.line, d.name + ": a pfet's body must be VPB");
        pd.gate = P.net_id(d.gate);
        pd.source = P.net_id(d.source);
        pd.drain = P.net_id(d.drain);
        if (pd.source == 0 || pd.drain == 0 || pd.gate == 0)
            throw InputError(N.file, d.line, d.name + ": a terminal on a well net (VNB, VPB) is not drawn");
        const int level = pd.row == 'n' ? 0 : top;
        const int row = pd.row == 'n' ? 0 : 1;
        for (int g = 1; g <= 2 * S; ++g) {
            if (col_x(g - 1) - hd < R.rule("diff_space") / 2) continue;
            int need = sites_for(col_x(g + 1) + hd + R.rule("diff_space") / 2);
            if (need > S) break;
            int ml = 2 * (g - 1) + 1, mr = 2 * (g + 1) + 1;
            if (!poly.count(g) || !li.count({level, ml}) || !li.count({level, mr}) || !ext.count({row, ml}) || !ext.count({row, mr}))
                continue;
            Place p;
            p.gate_column = g;
            p.min_sites = need;
            p.gate_node = poly[g];
            p.left_node = li[{level, ml}];
            p.right_node = li[{level, mr}];
            // li.5: each contact's li1 reaches 0.08 um past the licon along x or along y.
            p.requires.push_back({F(ext[{row, ml}]), F(tall[{row, ml}])});
            p.requires.push_back({F(ext[{row, mr}]), F(tall[{row, mr}])});
            pd.places.push_back(p);
        }
        if (pd.places.empty())
            throw InputError(C.file, 0, d.name + " has no place: the grid problem is infeasible at up to " + std::to_string(S) + " sites");
        P.devices.push_back(pd);
    }

    // Gate columns of one row: two apart share a contact; closer or less than difftap.3 apart clash.
    for (auto* out : {&P.forbidden_n, &P.forbidden_p}) {
        out->assign({0, 1});
        for (int dist = 3;; ++dist) {
            if ((dist - 2) * pitch - 2 * hd >= R.rule("diff_space")) break;
            out->push_back(dist);
        }
    }
}

void Builder::access() {
    const int L = static_cast<int>(rows.size());
    // Every signal port needs an access point; the inputs' points are counted.
    for (auto& port : N.ports) {
        int id = P.net_id(port);
        if (id > 2) P.pins.push_back(id);
    }

    // Boxes are in half nanometres, so that a pad of odd size stays centred on the grid.
    auto box = [](Coord x, Coord y, Coord width, Coord height) { return Rect{2 * x - width, 2 * y - height, 2 * x + width, 2 * y + height}; };
    const Coord space = 2 * R.rule("met1_space"), across = R.rule("met1_width");
    auto near = [&](const Rect& a, const Rect& b) {
        Coord dx = std::max({Coord(0), a.x0 - b.x1, b.x0 - a.x1}), dy = std::max({Coord(0), a.y0 - b.y1, b.y0 - a.y1});
        return dx * dx + dy * dy < space * space;
    };

    // MET1 OF THE CELL
    const Coord right = 2 * P.max_sites * site, rail = R.tmpl("rail_met1_width");
    const Rect rails[] = {{0, -rail, right, rail}, {0, 2 * height - rail, right, 2 * height + rail}};
    const Coord vx = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon_end"), vy = R.rule("mcon_size") / 2 + R.rule("met1_enc_mcon");
    std::vector<std::pair<int, Rect>> drawn;
    for (auto& [key, e] : via) {
        const Node& n = P.nodes[P.edges[e].b];
        drawn.push_back({e, box(n.x, n.y, 2 * vx, 2 * vy)});
    }
    for (auto& [key, e] : wire) {
        const Node &a = P.nodes[P.edges[e].a], &b = P.nodes[P.edges[e].b];
        drawn.push_back({e, {2 * a.x, 2 * a.y - across, 2 * b.x, 2 * b.y + across}});
    }
    const Coord end = 2 * R.tmpl("rise_end");
    for (auto& [key, e] : rise) {
        const Node &a = P.nodes[P.edges[e].a], &b = P.nodes[P.edges[e].b];
        drawn.push_back({e, {2 * a.x - across, 2 * a.y - end, 2 * b.x + across, 2 * b.y + end}});
    }
    std::sort(drawn.begin(), drawn.end(), [](auto& a, auto& b) { return a.first < b.first; });

    // Edges at the point's own met1 node are left out: they are off whenever that node is unused.
    auto fixed = [&](const Rect& shape) { return near(shape, rails[0]) || near(shape, rails[1]); };
    auto blocking = [&](const Rect& shape, int met1) {
        std::vector<int> edges;
        for (auto& [e, r] : drawn)
            if (P.edges[e].a != met1 && P.edges[e].b != met1 && near(shape, r)) edges.push_back(e);
        return edges;
    };
    const Coord reach = (2 * R.stub_widths + 1) * across;
    std::vector<Access> points;
    for (int j = 0; j < L; ++j)
        for (int i = 0; i < tracks; ++i) {
            int m = static_cast<int>(track_x(i) / half);
            if (!li.count({j, m})) continue;
            Access a;
            a.x = track_x(i);
            a.y = rows[j];
            a.node = li[{j, m}];
            a.met1 = met[{j, i}];
            for (auto& v : R.access_vias) {
                Rect pad = box(a.x, a.y, v.pad_width, v.pad_height);
                if (!fixed(pad)) a.pads.push_back(blocking(pad, a.met1));
            }
            const Coord x = 2 * a.x, y = 2 * a.y;
            for (char d : R.stub_directions) {
                Rect stub = d == 'E'   ? Rect{x, y - across, x + reach, y + across}
                            : d == 'W' ? Rect{x - reach, y - across, x, y + across}
                            : d == 'N' ? Rect{x - across, y, x + across, y + reach}
                                       : Rect{x - across, y - reach, x + across, y};
                if (!fixed(stub)) a.stubs.push_back(blocking(stub, a.met1));
            }
            if (!a.pads.empty() && !a.stubs.empty()) points.push_back(a);
        }
    for (int p : P.pins)
        for (Access a : points) {
            a.net = p;
            P.access.push_back(a);
        }
}

// Clusters from the cell's TOML: every name a device of its row, each device once. A cell above six
// devices places clusters, so each of its devices must be in one (architecture section 3).
void Builder::clusters() {
    std::map<std::string, int> index;
    for (size_t d = 0; d < P.devices.size(); ++d) index[P.devices[d].device->name] = static_cast<int>(d);
    std::map<int, std::string> seen;
    for (auto& k : C.clusters) {
        Cluster out;
        out.name = k.name;
        for (char row : {'n', 'p'}) {
            for (auto& name : row == 'n' ? k.n : k.p) {
                auto it = index.find(name);
                if (it == index.end()) throw InputError(C.file, k.line, "cluster " + k.name + " names " + name + ", no device of the CDL");
                if (P.devices[it->second].row != row)
                    throw InputError(C.file, k.line, "cluster " + k.name + " lists " + name + " under '" + row + "', but it is a device of the other row");
                if (seen.count(it->second))
                    throw InputError(C.file, k.line, name + " is in cluster " + seen[it->second] + " and in cluster " + k.name);
                seen[it->second] = k.name;
                (row == 'n' ? out.n : out.p).push_back(it->second);
            }
        }
        P.clusters.push_back(std::move(out));
    }
    if (P.devices.size() > 6)
        for (size_t d = 0; d < P.devices.size(); ++d)
            if (!seen.count(static_cast<int>(d)))
                throw InputError(C.file, 0, "a cell above six devices places clusters, and " + P.devices[d].device->name + " is in none");
}

// A tap cell: a tap column on one vertical track, its ptap joined to VGND.
void Builder::tap() {
    P.nets = {"VGND", "VPWR"};
    rail_g = add_node("rail:VGND", Layer::rail, 0, 0, 1, 1);
    rail_p = add_node("rail:VPWR", Layer::rail, 0, height, 1, 2);
    const Coord tw = R.tmpl("tap_width") / 2, sp = R.rule("diff_space") / 2;
    Clause some;
    for (int i = 0;; ++i) {
        Coord x = track_x(i);
        int need = sites_for(x + tw + sp);
        if (need > P.max_sites) break;
        if (x - tw < sp) continue;
        int n = add_node("tap:" + std::to_string(i), Layer::tap, x, 0, need, 0, -1, i);
        P.touch.push_back({n, rail_g});
        some.push_back(U(n));
    }
    clause(some);
}

}  // namespace

Problem build_problem(const Rules& R, const CellSpec& C, const Netlist& N) {
    Builder B(R, C, N);
    B.P.cell = C.name;
    B.P.kind = C.kind;
    B.P.max_sites = C.max_sites;
    B.geometry();
    if (C.kind == "tap") {
        if (!N.devices.empty()) throw InputError(N.file, N.devices[0].line, "a tap cell has no devices");
        if (!C.clusters.empty()) throw InputError(C.file, C.clusters[0].line, "a tap cell has no clusters");
        B.tap();
        return B.P;
    }
    if (N.devices.empty()) throw InputError(N.file, 0, "a logic cell needs devices");
    B.nets();
    B.grid();
    B.spacing();
    B.devices();
    B.clusters();
    B.access();
    return B.P;
}

// JSON WRITER
namespace {

std::string quote(const std::string& s) {
    std::string o = "\"";
    for (char c : s) {
        if (c == '"' || c == '\\') o += '\\';
        o += c;
    }
    return o + "\"";
}

std::string um(Coord c) {
    char b[32];
    std::snprintf(b, sizeof b, "%.3f", static_cast<double>(c) / 1000.0);
    return b;
}

std::string lits(const Clause& c) {
    static const char* kind[] = {"used", "on", "flag"};
    std::string o = "[";
    for (size_t i = 0; i < c.size(); ++i)
        o += (i ? ", [\"" : "[\"") + std::string(kind[c[i].kind]) + "\", " + std::to_string(c[i].index) + ", " + (c[i].sign ? "1" : "0") + "]";
    return o + "]";
}

template <class T, class F>
void list(std::ostringstream& o, const char* key, const std::vector<T>& v, F item, bool last = false) {
    o << "  " << quote(key) << ": [";
    for (size_t i = 0; i < v.size(); ++i) o << (i ? ",\n    " : "\n    ") << item(v[i]);
    o << (v.empty() ? "]" : "\n  ]") << (last ? "\n" : ",\n");
}

}  // namespace

std::string problem_json(const Problem& P) {
    std::ostringstream o;
    static const char* layer[] = {"li1", "met1", "poly", "rail", "tap"};
    o << "{\n  \"format\": \"elbrix-grid-problem/3\",\n  \"generated_by\": \"elgen\",\n";
    o << "  \"cell\": " << quote(P.cell) << ",\n  \"max_sites\": " << P.max_sites << ",\n";
    list(o, "nets", P.nets, [](const std::string& n) { return quote(n); });
    list(o, "inputs", P.inputs, [](int n) { return std::to_string(n); });
    list(o, "nodes", P.nodes, [](const Node& n) {
        return "{\"name\": " + quote(n.name) + ", \"layer\": \"" + layer[static_cast<int>(n.layer)] + "\", \"x\": " + um(n.x) +
               ", \"y\": " + um(n.y) + ", \"min_sites\": " + std::to_string(n.min_sites) + ", \"net\": " + std::to_string(n.net) + "}";
    });
    list(o, "edges", P.edges, [](const Edge& e) {
        return "{\"name\": " + quote(e.name) + ", \"a\": " + std::to_string(e.a) + ", \"b\": " + std::to_string(e.b) +
               ", \"min_sites\": " + std::to_string(e.min_sites) + "}";
    });
    list(o, "flags", P.flags, [](const Flag& f) { return "{\"name\": " + quote(f.name) + ", \"min_sites\": " + std::to_string(f.min_sites) + "}"; });
    list(o, "touch", P.touch, [](const std::pair<int, int>& t) { return "[" + std::to_string(t.first) + ", " + std::to_string(t.second) + "]"; });
    list(o, "clauses", P.clauses, [](const Clause& c) { return lits(c); });
    list(o, "devices", P.devices, [](const PDevice& d) {
        std::string s = "{\"name\": " + quote(d.device->name) + ", \"row\": \"" + d.row + "\", \"gate\": " + std::to_string(d.gate) +
                        ", \"source\": " + std::to_string(d.source) + ", \"drain\": " + std::to_string(d.drain) + ", \"places\": [";
        for (size_t i = 0; i < d.places.size(); ++i) {
            const Place& p = d.places[i];
            s += (i ? ",\n      " : "\n      ") + std::string("{\"gate_column\": ") + std::to_string(p.gate_column) +
                 ", \"min_sites\": " + std::to_string(p.min_sites) + ", \"gate_node\": " + std::to_string(p.gate_node) +
                 ", \"left_node\": " + std::to_string(p.left_node) + ", \"right_node\": " + std::to_string(p.right_node) + ", \"requires\": [";
            for (size_t j = 0; j < p.requires.size(); ++j) s += (j ? ", " : "") + lits(p.requires[j]);
            s += "]}";
        }
        return s + "]}";
    });
    auto ints = [](const std::vector<int>& v) {
        std::string s = "[";
        for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + std::to_string(v[i]);
        return s + "]";
    };
    auto lists = [&](const std::vector<std::vector<int>>& v) {
        std::string s = "[";
        for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + ints(v[i]);
        return s + "]";
    };
    o << "  \"rows\": {\"n\": {\"forbidden_gate_distances\": " << ints(P.forbidden_n) << "}, \"p\": {\"forbidden_gate_distances\": "
      << ints(P.forbidden_p) << "}},\n";
    list(o, "access", P.access, [&](const Access& a) {
        return "{\"net\": " + std::to_string(a.net) + ", \"x\": " + um(a.x) + ", \"y\": " + um(a.y) + ", \"node\": " +
               std::to_string(a.node) + ", \"met1\": " + std::to_string(a.met1) + ", \"pads\": " + lists(a.pads) +
               ", \"stubs\": " + lists(a.stubs) + "}";
    });
    o << "  \"pins\": " << ints(P.pins) << ",\n";
    list(o, "clusters", P.clusters, [&](const Cluster& k) {
        return "{\"name\": " + quote(k.name) + ", \"n\": " + ints(k.n) + ", \"p\": " + ints(k.p) + "}";
    }, true);
    o << "}\n";
    return o.str();
}

}  // namespace elgen
