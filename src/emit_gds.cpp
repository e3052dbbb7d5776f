// GDSII writer with the kit's layer numbers (tech/elsite.toml [layers.gds]). Fixed dates, so that
// two runs give the same bytes.
#include <cmath>
#include <cstdint>

#include "emit.hpp"
#include "shapes.hpp"

namespace elgen {

namespace {

struct Gds {
    std::string b;
    void u16(uint16_t v) {
        b.push_back(static_cast<char>(v >> 8));
        b.push_back(static_cast<char>(v & 0xff));
    }
    void i32(int32_t v) {
        uint32_t x = static_cast<uint32_t>(v);
        for (int s = 24; s >= 0; s -= 8) b.push_back(static_cast<char>((x >> s) & 0xff));
    }
    void head(uint16_t len, uint8_t rec, uint8_t type) {
        u16(len);
        b.push_back(static_cast<char>(rec));
        b.push_back(static_cast<char>(type));
    }
    void rec_i16(uint8_t rec, std::initializer_list<int> vs) {
        head(static_cast<uint16_t>(4 + 2 * vs.size()), rec, 0x02);
        for (int v : vs) u16(static_cast<uint16_t>(v));
    }
    void rec_none(uint8_t rec) { head(4, rec, 0x00); }
    void rec_str(uint8_t rec, std::string s) {
        if (s.size() % 2) s.push_back('\0');
        head(static_cast<uint16_t>(4 + s.size()), rec, 0x06);
        b += s;
    }
    // IBM 8-byte real.
    void real8(double v) {
        uint64_t out = 0;
        if (v != 0) {
            uint64_t sign = v < 0 ? 1 : 0;
            v = std::fabs(v);
            int exp = 64;
            while (v >= 1) { v /= 16; ++exp; }
            while (v < 1.0 / 16) { v *= 16; --exp; }
            uint64_t mant = static_cast<uint64_t>(std::llround(v * std::pow(2.0, 56)));
            out = (sign << 63) | (static_cast<uint64_t>(exp) << 56) | (mant & 0x00ffffffffffffffULL);
        }
        for (int s = 56; s >= 0; s -= 8) b.push_back(static_cast<char>((out >> s) & 0xff));
    }
    void boundary(std::pair<int, int> ld, const Rect& r) {
        rec_none(0x08);
        rec_i16(0x0d, {ld.first});
        rec_i16(0x0e, {ld.second});
        head(4 + 5 * 8, 0x10, 0x03);
        const Coord xs[5] = {r.x0, r.x1, r.x1, r.x0, r.x0}, ys[5] = {r.y0, r.y0, r.y1, r.y1, r.y0};
        for (int i = 0; i < 5; ++i) {
            i32(static_cast<int32_t>(xs[i]));
            i32(static_cast<int32_t>(ys[i]));
        }
        rec_none(0x11);
    }
    void text(std::pair<int, int> ld, Coord x, Coord y, const std::string& s) {
        rec_none(0x0c);
        rec_i16(0x0d, {ld.first});
        rec_i16(0x16, {ld.second});
        head(12, 0x10, 0x03);
        i32(static_cast<int32_t>(x));
        i32(static_cast<int32_t>(y));
        rec_str(0x19, s);
        rec_none(0x11);
    }
};

}  // namespace

std::string emit_gds(const Rules& R, const Layout& L) {
    using namespace boost::polygon::operators;
    Gds g;
    const std::initializer_list<int> date = {70, 1, 1, 0, 0, 0, 70, 1, 1, 0, 0, 0};
    g.rec_i16(0x00, {600});
    g.rec_i16(0x01, date);
    g.rec_str(0x02, "elbrix");
    g.head(20, 0x03, 0x05);
    g.real8(1e-3);   // user unit: 1 um = 1000 database units
    g.real8(1e-9);   // database unit: 1 nm
    g.rec_i16(0x05, date);
    g.rec_str(0x06, L.cell);
    auto put = [&](const char* key, const ShapeSet& s) {
        for (auto& r : rects_of(s)) g.boundary(R.gds.at(key), r);
    };
    auto S = [&](std::initializer_list<const char*> ks) {
        std::vector<std::string> v(ks.begin(), ks.end());
        return to_set(L, v);
    };
    const Coord enc = R.rule("implant_enc_diff");
    put("nwell", S({"nwell"}));
    put("diff", S({"diff_n", "diff_p"}));
    put("tap", S({"tap_n", "tap_p"}));
    put("poly", S({"poly"}));
    put("licon1", S({"licon_ndiff", "licon_pdiff", "licon_poly", "licon_ptap", "licon_ntap"}));
    put("li1", S({"li1"}));
    put("mcon", S({"mcon"}));
    put("met1", S({"met1"}));
    put("nsdm", S({"nsdm"}) + grown(S({"diff_n", "tap_n"}), enc));
    put("psdm", S({"psdm"}) + grown(S({"diff_p", "tap_p"}), enc));
    put("npc", grown(S({"licon_poly"}), R.rule("npc_enc_licon")));
    g.boundary(R.gds.at("boundary"), {0, 0, L.width, L.height});
    for (auto& lb : L.labels) {
        g.boundary(R.gds.at(lb.layer + "_pin"), lb.box);
        g.text(R.gds.at(lb.layer + "_label"), (lb.box.x0 + lb.box.x1) / 2, (lb.box.y0 + lb.box.y1) / 2, lb.text);
    }
    g.rec_none(0x07);
    g.rec_none(0x04);
    return g.b;
}

}  // namespace elgen
