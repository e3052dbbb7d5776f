#include "layout.hpp"

#include <algorithm>

namespace elgen {

namespace {

// Rails: met1 and li1 along both edges, joined by mcons on every vertical track.
void draw_rails(const Rules& R, Layout& L) {
    const Coord W = L.width, H = L.height;
    const Coord m1 = R.tmpl("rail_met1_width") / 2, li = R.tmpl("rail_li1_width") / 2, v = R.rule("mcon_size") / 2;
    L.add("met1", {0, -m1, W, m1});
    L.add("met1", {0, H - m1, W, H + m1});
    Rect gl{0, -li, W, li}, pl{0, H - li, W, H + li};
    L.add("li1", gl);
    L.add("li1", pl);
    L.net_li1["VGND"].push_back(gl);
    L.net_li1["VPWR"].push_back(pl);
    for (Coord x = R.tmpl("vert_track_x0"); x < W; x += R.tmpl("vert_track_pitch")) {
        L.add("mcon", {x - v, -v, x + v, v});
        L.add("mcon", {x - v, H - v, x + v, H + v});
    }
    const Coord lx = R.tmpl("vert_track_x0");
    L.labels.push_back({"met1", {lx - v, -v, lx + v, v}, "VGND"});
    L.labels.push_back({"met1", {lx - v, H - v, lx + v, H + v}, "VPWR"});
}

void draw_nwell(const Rules& R, Layout& L) {
    const Coord o = R.tmpl("nwell_overhang");
    L.add("nwell", {-o, R.tmpl("nwell_bottom"), L.width + o, L.height + o});
}

struct Logic {
    const Rules& R;
    const CellSpec& C;
    const Problem& P;
    const Solution& S;
    Layout& L;
    const Geometry& G;

    Coord col_x(int k) const { return R.tmpl("column_x0") + k * R.tmpl("column_pitch"); }
    const std::string& name(int net) const { return P.nets[net - 1]; }
    bool used(int v) const { return S.net[v] != 0; }
    void li1(int net, Rect r) {
        L.add("li1", r);
        L.net_li1[name(net)].push_back(r);
    }
    void met1(int net, Rect r) {
        L.add("met1", r);
        L.net_met1[name(net)].push_back(r);
    }

    void devices();
    void poly();
    void local();
    void metal();
    void labels();
};

void Logic::devices() {
    const Coord lic = R.rule("licon_size") / 2, hd = lic + R.rule("licon_enc_diff");
    const Coord endcap = R.rule("poly_endcap");
    for (size_t d = 0; d < P.devices.size(); ++d) {
        const PDevice& D = P.devices[d];
        const Place& p = D.places[S.place[d]];
        const int g = p.gate_column;
        const Coord xl = col_x(g - 1), xr = col_x(g + 1), xg = col_x(g), gh = D.device->l / 2;
        if (D.row == 'n') {
            const Coord b = R.tmpl("ndiff_bottom");
            L.add("diff_n", {xl - hd, b, xr + hd, b + D.device->w});
            for (Coord x : {xl, xr}) L.add("licon_ndiff", {x - lic, G.n_licon0, x + lic, G.n_licon1});
            L.add("poly", {xg - gh, b - endcap, xg + gh, G.poly0});
        } else {
            const Coord t = R.tmpl("pdiff_top");
            L.add("diff_p", {xl - hd, t - D.device->w, xr + hd, t});
            for (Coord x : {xl, xr}) L.add("licon_pdiff", {x - lic, G.p_licon0, x + lic, G.p_licon1});
            L.add("poly", {xg - gh, G.poly1, xg + gh, t + endcap});
        }
    }
}

void Logic::poly() {
    const Coord pw = R.rule("poly_width") / 2, lic = R.rule("licon_size") / 2, pad = lic + R.rule("licon_enc_poly");
    const Coord pcy = R.tmpl("polycont_y0");
    std::map<int, int> at;  // column -> node
    for (size_t v = 0; v < P.nodes.size(); ++v)
        if (P.nodes[v].layer == Layer::poly) at[P.nodes[v].pos] = static_cast<int>(v);
    for (auto& [k, v] : at) {
        if (!used(v)) continue;
        const Coord x = col_x(k);
        L.add("poly", {x - pw, G.poly0, x + pw, G.poly1});
        auto next = at.find(k + 1);
        if (next != at.end() && S.net[next->second] == S.net[v]) L.add("poly", {x, G.poly0, col_x(k + 1), G.poly1});
    }
    for (int e : P.kinds.licon) {
        if (!S.on[e]) continue;
        const Node& n = P.nodes[P.edges[e].a];
        L.add("poly", {n.x - pad, G.poly0, n.x + pad, G.poly1});
        L.add("licon_poly", {n.x - lic, pcy, n.x + lic, pcy + 2 * lic});
        const Node& l = P.nodes[P.edges[e].b];
        li1(S.net[P.edges[e].b], {l.x - G.hn, G.pc_li0, l.x + G.hn, G.pc_li1});
    }
}

void Logic::local() {
    std::map<std::pair<int, int>, int> at;  // (level, m) -> node
    for (size_t v = 0; v < P.nodes.size(); ++v)
        if (P.nodes[v].layer == Layer::li1) at[{P.nodes[v].level, P.nodes[v].pos}] = static_cast<int>(v);
    for (auto& [key, v] : at) {
        if (!used(v)) continue;
        const Node& n = P.nodes[v];
        li1(S.net[v], {n.x - G.hn, n.y - G.hn, n.x + G.hn, n.y + G.hn});
        auto next = at.find({key.first, key.second + 1});
        if (next != at.end() && used(next->second)) li1(S.net[v], {n.x, n.y - G.hn, P.nodes[next->second].x, n.y + G.hn});
    }
    for (int e : P.kinds.vertical) {
        if (!S.on[e]) continue;
        const Node &a = P.nodes[P.edges[e].a], &b = P.nodes[P.edges[e].b];
        li1(S.net[P.edges[e].a], {a.x - G.hn, a.y, a.x + G.hn, b.y});
    }
    for (int e : P.kinds.tie) {
        if (!S.on[e]) continue;
        const Node& a = P.nodes[P.edges[e].a];
        const bool top = a.level != 0;  // a P-row contact's strip runs up to VPWR
        li1(S.net[P.edges[e].a], top ? Rect{a.x - G.hn, a.y, a.x + G.hn, L.height} : Rect{a.x - G.hn, 0, a.x + G.hn, a.y});
    }
    // Contact covers: wide along x, tall along y (li.5).
    const Coord end = R.rule("li_enc_licon_end");
    for (size_t f = 0; f < P.flags.size(); ++f) {
        if (!S.flag[f]) continue;
        const Flag& F = P.flags[f];
        const Node& n = P.nodes[F.node];
        const bool low = n.level == 0;
        const Coord y0 = low ? G.n_licon0 : G.p_licon0, y1 = low ? G.n_licon1 : G.p_licon1;
        li1(S.net[F.node], F.wide ? Rect{n.x - G.he, y0, n.x + G.he, y1} : Rect{n.x - G.hn, y0 - end, n.x + G.hn, y1 + end});
    }
}

void Logic::metal() {
    const Coord v = R.rule("mcon_size") / 2, vx = v + R.rule("met1_enc_mcon_end"), vy = v + R.rule("met1_enc_mcon");
    const Coord wh = R.rule("met1_width") / 2;
    for (int e : P.kinds.via) {
        if (!S.on[e]) continue;
        const Node& m = P.nodes[P.edges[e].b];
        L.add("mcon", {m.x - v, m.y - v, m.x + v, m.y + v});
        met1(S.net[P.edges[e].b], {m.x - vx, m.y - vy, m.x + vx, m.y + vy});
    }
    for (int e : P.kinds.met1) {
        if (!S.on[e]) continue;
        const Node &a = P.nodes[P.edges[e].a], &b = P.nodes[P.edges[e].b];
        met1(S.net[P.edges[e].a], {a.x, a.y - wh, b.x, b.y + wh});
    }
    const Coord end = R.tmpl("rise_end");
    for (int e : P.kinds.rise) {
        if (!S.on[e]) continue;
        const Node &a = P.nodes[P.edges[e].a], &b = P.nodes[P.edges[e].b];
        met1(S.net[P.edges[e].a], {a.x - wh, a.y - end, b.x + wh, b.y + end});
    }
}

void Logic::labels() {
    const Coord v = R.rule("mcon_size") / 2;
    for (auto& pin : C.inputs) {
        auto it = S.access.find(pin);
        if (it != S.access.end() && !it->second.empty()) {
            const auto& a = it->second.front();
            L.labels.push_back({"li1", {a.x - v, a.y - v, a.x + v, a.y + v}, pin});
        }
    }
    // Every other signal pin: on its li1 node nearest the cell's middle row.
    const Coord ymid = G.rows[G.rows.size() / 2];
    for (size_t id = 3; id <= P.nets.size(); ++id) {
        const std::string& pin = P.nets[id - 1];
        bool is_port = std::find(C.outputs.begin(), C.outputs.end(), pin) != C.outputs.end();
        bool labelled = std::any_of(L.labels.begin(), L.labels.end(), [&](const Label& l) { return l.text == pin; });
        if (!is_port || labelled) continue;
        int best = -1;
        for (size_t n = 0; n < P.nodes.size(); ++n)
            if (P.nodes[n].layer == Layer::li1 && S.net[n] == static_cast<int>(id) &&
                (best < 0 || std::abs(P.nodes[n].y - ymid) < std::abs(P.nodes[best].y - ymid)))
                best = static_cast<int>(n);
        if (best >= 0) L.labels.push_back({"li1", {P.nodes[best].x - v, P.nodes[best].y - v, P.nodes[best].x + v, P.nodes[best].y + v}, pin});
    }
}

void draw_tap(const Rules& R, const Problem& P, const Solution& S, Layout& L) {
    const Coord H = L.height, W = L.width;
    Coord xc = 0;
    for (size_t n = 0; n < P.nodes.size(); ++n)
        if (P.nodes[n].layer == Layer::tap && S.net[n] != 0) {
            xc = P.nodes[n].x;
            break;
        }
    const Coord x0 = xc - R.tmpl("tap_width") / 2, x1 = xc + R.tmpl("tap_width") / 2;
    const Coord lic = R.rule("licon_size"), enc = R.rule("licon_enc_tap_end"), step = lic + R.rule("licon_space");
    const Coord li_end = R.rule("li_enc_licon_end"), rail_li = R.tmpl("rail_li1_width") / 2;
    const Coord half = lic / 2;
    // ptap: licons stacked up from the bottom; li1 joins them to VGND.
    const Coord pb = R.tmpl("ptap_bottom"), ptop = R.tmpl("ptap_top");
    L.add("tap_p", {x0, pb, x1, ptop});
    Coord top_licon = 0;
    for (Coord y = pb + enc; y + lic + enc <= ptop; y += step) {
        L.add("licon_ptap", {xc - half, y, xc + half, y + lic});
        top_licon = y + lic;
    }
    Rect pli{x0, rail_li, x1, top_licon + li_end};
    L.add("li1", pli);
    L.net_li1["VGND"].push_back(pli);
    // ntap: licons stacked down from the top; li1 joins them to VPWR.
    const Coord nb = R.tmpl("ntap_bottom"), ntop = R.tmpl("ntap_top");
    L.add("tap_n", {x0, nb, x1, ntop});
    Coord low_licon = H;
    for (Coord y = nb + enc; y + lic + enc <= ntop; y += step) {
        L.add("licon_ntap", {xc - half, y, xc + half, y + lic});
        low_licon = std::min(low_licon, y);
    }
    Rect nli{x0, low_licon - li_end, x1, H - rail_li};
    L.add("li1", nli);
    L.net_li1["VPWR"].push_back(nli);
    const Coord band = R.tmpl("rail_implant");
    L.add("nsdm", {0, -band, W, band});
    L.add("psdm", {0, band, W, R.tmpl("tap_psdm_top")});
    L.add("nsdm", {0, R.tmpl("tap_nsdm_bottom"), W, H - band});
    L.add("psdm", {0, H - band, W, H + band});
}

}  // namespace

Layout draw(const Rules& R, const CellSpec& C, const Problem& P, const Solution& S) {
    Layout L;
    L.cell = C.name;
    L.width = S.sites * R.tmpl("site_width");
    L.height = R.tmpl("height");
    draw_rails(R, L);
    draw_nwell(R, L);
    if (C.kind == "logic") {
        Logic G{R, C, P, S, L, P.geo};
        G.devices();
        G.poly();
        G.local();
        G.metal();
        G.labels();
        // Wells and implant bands (full width, so that neighbours merge).
        const Coord v = R.rule("mcon_size") / 2, rail_li = R.tmpl("rail_li1_width") / 2, H = L.height, W = L.width;
        L.add("pwell", {0, -rail_li, W, R.tmpl("nwell_bottom")});
        L.labels.push_back({"nwell", {R.tmpl("vert_track_x0") - v, H - v, R.tmpl("vert_track_x0") + v, H + v}, "VPB"});
        L.labels.push_back({"pwell", {R.tmpl("vert_track_x0") - v, -v, R.tmpl("vert_track_x0") + v, v}, "VNB"});
        L.add("nsdm", {0, -R.tmpl("rail_implant"), W, R.tmpl("nsdm_top")});
        L.add("psdm", {0, R.tmpl("psdm_bottom"), W, H + R.tmpl("rail_implant")});
    } else {
        draw_tap(R, P, S, L);
    }
    for (auto& [k, v] : L.layers) {
        std::sort(v.begin(), v.end());
        v.erase(std::unique(v.begin(), v.end()), v.end());
    }
    return L;
}

}  // namespace elgen
