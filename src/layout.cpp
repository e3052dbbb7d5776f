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

void draw_pair(const Rules& R, const Solution& S, const CellSpec& C, Layout& L) {
    const Device& nf = *S.nfet;
    const Device& pf = *S.pfet;
    auto X = [&](int col) { return R.tmpl("column_x0") + col * R.tmpl("column_pitch"); };
    const Coord H = L.height, W = L.width;
    const Coord lic = R.rule("licon_size"), half = lic / 2, li_end = R.rule("li_enc_licon_end");
    const Coord xs = S.flip ? X(S.left_col + 2) : X(S.left_col);
    const Coord xd = S.flip ? X(S.left_col) : X(S.left_col + 2);
    const Coord xg = X(S.left_col + 1);
    const Coord xt = R.tmpl("vert_track_x0") + S.out_track * R.tmpl("vert_track_pitch");
    const Coord xp = X(S.pc_col);
    const Coord denc = half + R.rule("licon_enc_diff");
    const Coord dx0 = X(S.left_col) - denc, dx1 = X(S.left_col + 2) + denc;
    const Coord nb = R.tmpl("ndiff_bottom"), nt = nb + nf.w;
    const Coord pt = R.tmpl("pdiff_top"), pb = pt - pf.w;
    L.add("diff_n", {dx0, nb, dx1, nt});
    L.add("diff_p", {dx0, pb, dx1, pt});
    // Gate and the poly pad of the input's licon.
    const Coord gh = nf.l / 2, endcap = R.rule("poly_endcap");
    L.add("poly", {xg - gh, nb - endcap, xg + gh, pt + endcap});
    const Coord pcy0 = R.tmpl("polycont_y0"), pad = half + R.rule("licon_enc_poly"), pend = R.rule("licon_enc_poly_end");
    L.add("poly", {std::min(xp - pad, xg - gh), pcy0 - pend, std::max(xp + pad, xg + gh), pcy0 + lic + pend});
    L.add("licon_poly", {xp - half, pcy0, xp + half, pcy0 + lic});
    // Diffusion contacts on both sides of the gate.
    auto nrows = ndiff_contact_rows(R, nf.w);
    auto prows = pdiff_contact_rows(R, pf.w);
    for (Coord x : {xs, xd}) {
        for (Coord y : nrows) L.add("licon_ndiff", {x - half, y, x + half, y + lic});
        for (Coord y : prows) L.add("licon_pdiff", {x - half, y, x + half, y + lic});
    }
    const Coord n_lo = nrows.front(), n_hi = nrows.back() + lic, p_lo = prows.front(), p_hi = prows.back() + lic;
    const Coord rail_li = R.tmpl("rail_li1_width") / 2;
    // li1: sources to the rails, drains to the output strip, the input pin.
    Rect n_src{xs - half, rail_li, xs + half, n_hi + li_end};
    Rect p_src{xs - half, p_lo - li_end, xs + half, H - rail_li};
    Rect n_drn{std::min(xd - half - li_end, xt - half), n_lo, std::max(xd + half + li_end, xt + half), n_hi};
    Rect p_drn{std::min(xd - half - li_end, xt - half), p_lo, std::max(xd + half + li_end, xt + half), p_hi};
    Rect strip{xt - half, n_lo, xt + half, p_hi};
    for (auto& r : {n_src, p_src, n_drn, p_drn, strip, S.in_pin}) L.add("li1", r);
    L.net_li1[nf.source].push_back(n_src);
    L.net_li1[pf.source].push_back(p_src);
    const std::string& out = C.outputs[0];
    for (auto& r : {n_drn, p_drn, strip}) L.net_li1[out].push_back(r);
    L.net_li1[C.inputs[0]].push_back(S.in_pin);
    // Labels: the input at its first access point, the output on its strip at the middle row.
    const Coord v = R.rule("mcon_size") / 2;
    const auto& pts = S.access.at(C.inputs[0]);
    L.labels.push_back({"li1", {pts.front().x - v, pts.front().y - v, pts.front().x + v, pts.front().y + v}, C.inputs[0]});
    const Coord ymid = R.access_rows[R.access_rows.size() / 2];
    L.labels.push_back({"li1", {xt - v, ymid - v, xt + v, ymid + v}, out});
    // Wells and implant bands (full width, so that neighbours merge).
    L.add("pwell", {0, -rail_li, W, R.tmpl("nwell_bottom")});
    L.labels.push_back({"nwell", {R.tmpl("vert_track_x0") - v, H - v, R.tmpl("vert_track_x0") + v, H + v}, "VPB"});
    L.labels.push_back({"pwell", {R.tmpl("vert_track_x0") - v, -v, R.tmpl("vert_track_x0") + v, v}, "VNB"});
    L.add("nsdm", {0, 0, W, R.tmpl("nsdm_top")});
    L.add("psdm", {0, R.tmpl("psdm_bottom"), W, H});
}

void draw_tap(const Rules& R, const Solution& S, Layout& L) {
    const Coord H = L.height, W = L.width;
    const Coord x0 = S.tap_x0, x1 = S.tap_x0 + R.tmpl("tap_width");
    const Coord lic = R.rule("licon_size"), enc = R.rule("licon_enc_tap_end"), step = lic + R.rule("licon_space");
    const Coord li_end = R.rule("li_enc_licon_end"), rail_li = R.tmpl("rail_li1_width") / 2;
    const Coord xc = (x0 + x1) / 2, half = lic / 2;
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
    L.add("psdm", {0, 0, W, R.tmpl("tap_psdm_top")});
    L.add("nsdm", {0, R.tmpl("tap_nsdm_bottom"), W, H});
}

}  // namespace

Layout draw(const Rules& R, const CellSpec& C, const Solution& S) {
    Layout L;
    L.cell = C.name;
    L.width = S.sites * R.tmpl("site_width");
    L.height = R.tmpl("height");
    draw_rails(R, L);
    draw_nwell(R, L);
    if (C.kind == "logic") draw_pair(R, S, C, L);
    else draw_tap(R, S, L);
    for (auto& [k, v] : L.layers) std::sort(v.begin(), v.end());
    return L;
}

}  // namespace elgen
