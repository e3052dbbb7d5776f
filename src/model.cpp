#include "model.hpp"

#include <chrono>
#include <z3++.h>

#include "error.hpp"

namespace elgen {

std::vector<Coord> ndiff_contact_rows(const Rules& R, Coord wn) {
    std::vector<Coord> rows;
    Coord top = R.tmpl("ndiff_bottom") + wn - R.rule("licon_enc_diff_end");
    for (Coord y = R.tmpl("ndiff_bottom") + R.rule("licon_enc_diff_end"); y + R.rule("licon_size") <= top;
         y += R.rule("licon_size") + R.rule("licon_space"))
        rows.push_back(y);
    return rows;
}

std::vector<Coord> pdiff_contact_rows(const Rules& R, Coord wp) {
    std::vector<Coord> rows;
    Coord bottom = R.tmpl("pdiff_top") - wp + R.rule("licon_enc_diff_end");
    for (Coord y = R.tmpl("pdiff_top") - R.rule("licon_enc_diff_end") - R.rule("licon_size"); y >= bottom;
         y -= R.rule("licon_size") + R.rule("licon_space"))
        rows.insert(rows.begin(), y);
    return rows;
}

namespace {

// Every z3 length is in units of 5 nm, Magic's grid.
constexpr Coord U = 5;
long u(Coord c) { return c / U; }

struct ZRect {
    z3::expr x0, y0, x1, y1;
};

z3::expr zmin(const z3::expr& a, const z3::expr& b) { return z3::ite(a < b, a, b); }
z3::expr zmax(const z3::expr& a, const z3::expr& b) { return z3::ite(a > b, a, b); }

// Two shapes of different nets keep at least s apart (forbidden pairs as a disjunction).
z3::expr apart(const ZRect& a, const ZRect& b, long sp) {
    const int s = static_cast<int>(sp);
    return a.x1 + s <= b.x0 || b.x1 + s <= a.x0 || a.y1 + s <= b.y0 || b.y1 + s <= a.y0;
}

z3::expr inside(const ZRect& in, const ZRect& out) {
    return out.x0 <= in.x0 && in.x1 <= out.x1 && out.y0 <= in.y0 && in.y1 <= out.y1;
}

struct Problem {
    z3::context& c;
    z3::expr_vector hard;
    z3::expr sites, least, sum;
    std::vector<std::pair<std::string, std::vector<std::pair<z3::expr, AccessPoint>>>> points;
    explicit Problem(z3::context& ctx) : c(ctx), hard(ctx), sites(ctx), least(ctx), sum(ctx) {}
};

// One nfet and one pfet: common gate (the input), common drain (the output), sources on the rails.
void check_pair(const Rules& R, const CellSpec& C, const Netlist& N, const Device*& nf, const Device*& pf) {
    if (N.devices.size() != 2 || C.inputs.size() != 1 || C.outputs.size() != 1)
        throw InputError(N.file, 0, "the template's first model places one complementary pair (an inverter); " + N.name + " has " +
                                        std::to_string(N.devices.size()) + " devices");
    for (auto& d : N.devices) {
        if (d.model == R.nfet) nf = &d;
        else if (d.model == R.pfet || d.model == R.pfet_hvt) pf = &d;
        else throw InputError(N.file, d.line, "model " + d.model + " is not a device of the template");
        if (d.w < R.min_w) throw InputError(N.file, d.line, d.name + ": w below the template's least width 0.42 um");
        if (d.l != R.rule("poly_width")) throw InputError(N.file, d.line, d.name + ": the first model draws l = 0.15 um only");
    }
    if (!nf || !pf) throw InputError(N.file, 0, "a complementary pair needs one nfet and one pfet");
    const std::string& in = C.inputs[0];
    const std::string& out = C.outputs[0];
    if (nf->gate != in || pf->gate != in) throw InputError(N.file, nf->line, "both gates must be the input " + in);
    if (nf->drain != out || pf->drain != out) throw InputError(N.file, nf->line, "both drains must be the output " + out);
    if (nf->source != "VGND" || nf->body != "VNB") throw InputError(N.file, nf->line, "the nfet source must be VGND, body VNB");
    if (pf->source != "VPWR" || pf->body != "VPB") throw InputError(N.file, pf->line, "the pfet source must be VPWR, body VPB");
    if (nf->w > R.tmpl("ndiff_top_max") - R.tmpl("ndiff_bottom"))
        throw InputError(N.file, nf->line, nf->name + ": w is past the template's n row (ndiff_top_max)");
    if (pf->w > R.tmpl("pdiff_top") - R.tmpl("pdiff_bottom_min"))
        throw InputError(N.file, pf->line, pf->name + ": w is past the template's p row (pdiff_bottom_min)");
}

void build_pair(const Rules& R, const CellSpec& C, const Device& nf, const Device& pf, Problem& P) {
    z3::context& c = P.c;
    auto k = [&](Coord v) { return c.int_val(static_cast<int64_t>(u(v))); };
    const int S = C.max_sites;
    z3::expr w = c.int_const("sites");
    z3::expr cl = c.int_const("left_col");
    z3::expr f = c.bool_const("flip");
    z3::expr t = c.int_const("out_track");
    z3::expr pc = c.int_const("pc_col");
    z3::expr axl = c.int_const("in_x0"), axr = c.int_const("in_x1"), ayb = c.int_const("in_y0"), ayt = c.int_const("in_y1");
    auto& H = P.hard;
    z3::expr W = w * k(R.tmpl("site_width"));
    auto X = [&](const z3::expr& col) { return k(R.tmpl("column_x0")) + col * k(R.tmpl("column_pitch")); };
    auto T = [&](const z3::expr& trk) { return k(R.tmpl("vert_track_x0")) + trk * k(R.tmpl("vert_track_pitch")); };
    H.push_back(w >= 1 && w <= S);
    H.push_back(cl >= 0 && cl + 2 <= 2 * w - 1);
    H.push_back(t >= 0 && t < w);
    H.push_back(pc >= 0 && pc <= 2 * w - 1);
    const Coord lic = R.rule("licon_size"), half = lic / 2, li_end = R.rule("li_enc_licon_end");
    const Coord lis = R.rule("li_space");
    z3::expr xs = z3::ite(f, X(cl + 2), X(cl));
    z3::expr xd = z3::ite(f, X(cl), X(cl + 2));
    z3::expr xg = X(cl + 1);
    z3::expr xt = T(t);
    z3::expr xp = X(pc);
    // Diffusion: from the left contact to the right one, each enclosed by licon.5a; edge margin of
    // half of difftap.3, so that every neighbour keeps difftap.3.
    const Coord denc = half + R.rule("licon_enc_diff");
    H.push_back(X(cl) - k(denc) >= k(R.rule("diff_space") / 2));
    H.push_back(X(cl + 2) + k(denc) <= W - k(R.rule("diff_space") / 2));
    // Gate poly keeps half of poly.2 to the edges; the poly pad encloses its licon by licon.8 (x) and
    // licon.8a (y); npc around the poly licon keeps half of npc.2 to the edges.
    const Coord pad_half = half + R.rule("licon_enc_poly");
    const Coord gate_half = nf.l / 2;
    z3::expr poly_x0 = zmin(xp - k(pad_half), xg - k(gate_half));
    z3::expr poly_x1 = zmax(xp + k(pad_half), xg + k(gate_half));
    H.push_back(poly_x0 >= k(R.rule("poly_space") / 2) && poly_x1 <= W - k(R.rule("poly_space") / 2));
    const Coord npc_half = half + R.rule("npc_enc_licon");
    H.push_back(xp - k(npc_half) >= k(R.rule("npc_space") / 2) && xp + k(npc_half) <= W - k(R.rule("npc_space") / 2));
    // The poly pad lies in the poly contact row, which the table's own check keeps poly.4 and
    // licon.14 clear of both diffusion rows; no poly-to-diffusion rule binds in x.

    // li1 shapes, by net.
    auto nrows = ndiff_contact_rows(R, nf.w);
    auto prows = pdiff_contact_rows(R, pf.w);
    if (nrows.empty() || prows.empty()) throw InputError(C.file, 0, "a diffusion row is too narrow for a licon");
    const Coord n_lo = nrows.front(), n_hi = nrows.back() + lic;
    const Coord p_lo = prows.front(), p_hi = prows.back() + lic;
    const Coord Hh = R.tmpl("height");
    const Coord rail_li = R.tmpl("rail_li1_width") / 2;
    ZRect vgnd_rail{k(0), k(-rail_li), W, k(rail_li)};
    ZRect vpwr_rail{k(0), k(Hh - rail_li), W, k(Hh + rail_li)};
    ZRect n_src{xs - k(half), k(rail_li), xs + k(half), k(n_hi + li_end)};   // licon enclosed in y
    ZRect p_src{xs - k(half), k(p_lo - li_end), xs + k(half), k(Hh - rail_li)};
    ZRect n_drn{zmin(xd - k(half + li_end), xt - k(half)), k(n_lo), zmax(xd + k(half + li_end), xt + k(half)), k(n_hi)};
    ZRect p_drn{zmin(xd - k(half + li_end), xt - k(half)), k(p_lo), zmax(xd + k(half + li_end), xt + k(half)), k(p_hi)};
    ZRect y_strip{xt - k(half), k(n_lo), xt + k(half), k(p_hi)};
    ZRect a_pin{axl, ayb, axr, ayt};
    const Coord edge = lis / 2;
    // Input pin: on the 5 nm grid inside the cell, li.1 wide, enclosing the poly licon (li.5 on two
    // opposite sides), apart from every other net.
    const Coord pcy0 = R.tmpl("polycont_y0");
    ZRect pc_x{xp - k(half + li_end), k(pcy0), xp + k(half + li_end), k(pcy0 + lic)};
    ZRect pc_y{xp - k(half), k(pcy0 - li_end), xp + k(half), k(pcy0 + lic + li_end)};
    H.push_back(axl >= k(edge) && axr <= W - k(edge) && ayb >= 0 && ayt <= k(Hh));
    H.push_back(axr - axl >= k(R.rule("li_width")) && ayt - ayb >= k(R.rule("li_width")));
    H.push_back(inside(pc_x, a_pin) || inside(pc_y, a_pin));
    std::vector<ZRect> others = {vgnd_rail, vpwr_rail, n_src, p_src, n_drn, p_drn, y_strip};
    for (auto& o : others) H.push_back(apart(a_pin, o, u(lis)));
    // Output net against the rail nets.
    for (auto& y : {n_drn, p_drn, y_strip})
        for (auto& r : {vgnd_rail, vpwr_rail, n_src, p_src}) H.push_back(apart(y, r, u(lis)));
    // Output li1 keeps half of li.3 to the cell's sides.
    for (auto& y : {n_drn, p_drn, y_strip}) H.push_back(y.x0 >= k(edge) && y.x1 <= W - k(edge));

    // Access points of the input pin: an L1M1 via on a vertical track and an access row, inside the
    // pin. The rows keep m1.2 to the rails by the table's own check; no other met1 is drawn.
    const Coord vh = R.rule("mcon_size") / 2;
    std::vector<std::pair<z3::expr, AccessPoint>> pts;
    z3::expr count = c.int_val(0);
    for (int i = 0; i < S; ++i) {
        Coord x = R.tmpl("vert_track_x0") + i * R.tmpl("vert_track_pitch");
        for (Coord y : R.access_rows) {
            ZRect via{k(x - vh), k(y - vh), k(x + vh), k(y + vh)};
            z3::expr a = (w > i) && inside(via, a_pin);
            pts.emplace_back(a, AccessPoint{x, y});
            count = count + z3::ite(a, c.int_val(1), c.int_val(0));
        }
    }
    P.points.emplace_back(C.inputs[0], pts);
    z3::expr least = c.int_const("least_access");
    H.push_back(least <= count);
    P.sites = w;
    P.least = least;
    P.sum = count;
}

void build_tap(const Rules& R, const CellSpec& C, Problem& P) {
    z3::context& c = P.c;
    auto k = [&](Coord v) { return c.int_val(static_cast<int64_t>(u(v))); };
    z3::expr w = c.int_const("sites");
    z3::expr i = c.int_const("tap_track");
    auto& H = P.hard;
    H.push_back(w >= 1 && w <= C.max_sites);
    H.push_back(i >= 0 && i < w);
    // The tap column is centred on a vertical track; the taps keep half of difftap.3 to the sides.
    z3::expr x0 = k(R.tmpl("vert_track_x0")) + i * k(R.tmpl("vert_track_pitch")) - k(R.tmpl("tap_width") / 2);
    H.push_back(x0 >= k(R.rule("diff_space") / 2));
    H.push_back(x0 + k(R.tmpl("tap_width")) <= w * k(R.tmpl("site_width")) - k(R.rule("diff_space") / 2));
    P.sites = w;
    P.least = c.int_val(0);
    P.sum = c.int_val(0);
}

unsigned long rlimit_count(const z3::stats& st) {
    for (unsigned j = 0; j < st.size(); ++j)
        if (st.key(j) == "rlimit count") return static_cast<unsigned long>(st.is_uint(j) ? st.uint_value(j) : st.double_value(j));
    return 0;
}

}  // namespace

Solution solve(const Rules& R, const CellSpec& C, const Netlist& N) {
    auto t0 = std::chrono::steady_clock::now();
    Solution S;
    S.rlimit_given = C.rlimit;
    z3::set_param("smt.random_seed", 0);
    z3::set_param("sat.random_seed", 0);
    z3::context c;
    Problem P(c);
    bool pair = C.kind == "logic";
    if (pair) {
        check_pair(R, C, N, S.nfet, S.pfet);
        build_pair(R, C, *S.nfet, *S.pfet, P);
    } else {
        if (!N.devices.empty()) throw InputError(N.file, N.devices[0].line, "a tap cell has no devices");
        build_tap(R, C, P);
    }

    // Lexicographic: least width, then the least access over input pins raised, then their sum.
    z3::optimize opt(c);
    z3::params prm(c);
    prm.set("rlimit", static_cast<unsigned>(C.rlimit));
    opt.set(prm);
    for (unsigned j = 0; j < P.hard.size(); ++j) opt.add(P.hard[j]);
    opt.minimize(P.sites);
    if (pair) {
        opt.maximize(P.least);
        opt.maximize(P.sum);
    }
    z3::check_result res = opt.check();
    S.rlimit_used = rlimit_count(opt.statistics());
    if (res == z3::unknown)
        throw SolveError(C.name + ": z3 ended unknown (" + std::string(Z3_optimize_get_reason_unknown(c, opt)) + ") after rlimit count " +
                         std::to_string(S.rlimit_used) + " of " + std::to_string(C.rlimit) + "; nothing written");
    if (res == z3::unsat) throw SolveError(C.name + ": the grid problem is infeasible at up to " + std::to_string(C.max_sites) + " sites");
    z3::model m = opt.get_model();
    auto val = [&](const z3::expr& e) { return m.eval(e, true).get_numeral_int64(); };
    long best_w = val(P.sites), best_least = val(P.least), best_sum = val(P.sum);
    S.sites = static_cast<int>(best_w);
    S.levels.push_back({"width_sites", best_w, "min"});
    if (pair) {
        S.levels.push_back({"least_access", best_least, "max"});
        S.levels.push_back({"sum_access", best_sum, "max"});
        S.left_col = static_cast<int>(val(c.int_const("left_col")));
        S.flip = m.eval(c.bool_const("flip"), true).is_true();
        S.out_track = static_cast<int>(val(c.int_const("out_track")));
        S.pc_col = static_cast<int>(val(c.int_const("pc_col")));
        S.in_pin = Rect{val(c.int_const("in_x0")) * U, val(c.int_const("in_y0")) * U, val(c.int_const("in_x1")) * U,
                        val(c.int_const("in_y1")) * U};
        for (auto& [pin, pts] : P.points)
            for (auto& [a, ap] : pts)
                if (m.eval(a, true).is_true()) S.access[pin].push_back(ap);
    } else {
        z3::expr i = c.int_const("tap_track");
        S.tap_x0 = R.tmpl("vert_track_x0") + val(i) * R.tmpl("vert_track_pitch") - R.tmpl("tap_width") / 2;
    }

    // Re-proof in a fresh solver: nothing better than the optimum exists.
    z3::solver again(c);
    z3::params p2(c);
    p2.set("rlimit", static_cast<unsigned>(C.rlimit));
    again.set(p2);
    for (unsigned j = 0; j < P.hard.size(); ++j) again.add(P.hard[j]);
    z3::expr better = P.sites < c.int_val(static_cast<int64_t>(best_w));
    if (pair)
        better = better || (P.sites == c.int_val(static_cast<int64_t>(best_w)) && P.least > c.int_val(static_cast<int64_t>(best_least))) ||
                 (P.sites == c.int_val(static_cast<int64_t>(best_w)) && P.least == c.int_val(static_cast<int64_t>(best_least)) &&
                  P.sum > c.int_val(static_cast<int64_t>(best_sum)));
    again.add(better);
    z3::check_result r2 = again.check();
    S.rlimit_reproof = rlimit_count(again.statistics());
    if (r2 == z3::unknown) throw SolveError(C.name + ": the re-proof ended unknown; nothing written");
    if (r2 == z3::sat) throw SolveError(C.name + ": the re-proof found a better solution than z3's optimum; nothing written");
    S.reproof = "unsat";
    S.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - t0).count();
    return S;
}

}  // namespace elgen
