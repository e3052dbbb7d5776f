#include "rules.hpp"

#include <cmath>
#include <optional>
#include <sstream>

#include "error.hpp"
#include "toml_file.hpp"
#include "kit_limits.hpp"

namespace elgen {

Coord Rules::rule(const std::string& k) const {
    auto it = r.find(k);
    if (it == r.end()) throw InputError(file, 0, "rule '" + k + "' is missing");
    return it->second;
}

Coord Rules::tmpl(const std::string& k) const {
    auto it = t.find(k);
    if (it == t.end()) throw InputError(file, 0, "template value '" + k + "' is missing");
    return it->second;
}

namespace {


double number(const std::string& file, const toml::node& n, const std::string& key) {
    if (auto v = n.value<double>()) return *v;
    throw InputError(file, line_of(n), "'" + key + "' must be a number");
}

// Every length is a multiple of Magic's 5 nm unit.
Coord length(const std::string& file, const toml::node& n, const std::string& key) {
    double v = number(file, n, key);
    Coord c = nm(v);
    if (std::fabs(v * 1000.0 - static_cast<double>(c)) > 1e-6 || c % 5 != 0)
    {
        std::ostringstream o;
        o << "'" << key << "' = " << v << " is not on the 0.005 um grid";
        throw InputError(file, line_of(n), o.str());
    }
    return c;
}

const toml::table& table_at(const std::string& file, const toml::table& top, const std::string& key) {
    const toml::node* n = top.get(key);
    if (!n || !n->is_table()) throw InputError(file, 0, "table [" + key + "] is missing");
    return *n->as_table();
}

const toml::node& entry(const std::string& file, const toml::table& tab, const std::string& tname, const std::string& key) {
    const toml::node* n = tab.get(key);
    if (!n) throw InputError(file, line_of(tab), "[" + tname + "] lacks '" + key + "'");
    return *n;
}

std::string fmt_um(Coord c) {
    std::ostringstream o;
    o << static_cast<double>(c) / 1000.0;
    return o.str();
}

}  // namespace

Rules read_rules(const std::string& path) {
    Rules R;
    R.file = path;
    toml::table top = parse_toml(path);

    // [rules]: each known to the kit, none past the kit's limit.
    const toml::table& rules = table_at(path, top, "rules");
    std::map<std::string, long> rule_line;
    for (auto&& [k, node] : rules) {
        std::string key(k.str());
        auto lim = kit_limits().find(key);
        if (lim == kit_limits().end()) throw InputError(path, line_of(node), "unknown rule '" + key + "'");
        double v = number(path, node, key);
        const KitLimit& kl = lim->second;
        bool past = kl.exact ? std::fabs(v - kl.least) > 1e-9 : v < kl.least - 1e-9;
        if (past) {
            std::ostringstream o;
            o << "'" << key << "' = " << v << " is past the kit's " << kl.rule << " (" << (kl.exact ? "exactly " : "at least ")
              << kl.least << ")";
            throw InputError(path, line_of(node), o.str());
        }
        if (key == "li_min_area") R.li_min_area = v;
        else if (key == "met1_min_area") R.met1_min_area = v;
        else R.r[key] = length(path, node, key);
        rule_line[key] = line_of(node);
    }
    for (auto& [k, kl] : kit_limits())
        if (!rules.get(k)) throw InputError(path, line_of(rules), "[rules] lacks '" + k + "' (" + kl.rule + ")");

    // [template] and [rows]
    const toml::table& tm = table_at(path, top, "template");
    const toml::table& rows = table_at(path, top, "rows");
    std::map<std::string, long> tline;
    auto take = [&](const toml::table& tab, const std::string& tname, const std::string& key) {
        const toml::node& n = entry(path, tab, tname, key);
        R.t[key] = length(path, n, key);
        tline[key] = line_of(n);
    };
    for (const char* k : {"height", "site_width", "met1_track_y0", "met1_track_pitch", "vert_track_x0", "vert_track_pitch",
                          "column_x0", "column_pitch", "rail_met1_width", "rail_li1_width"})
        take(tm, "template", k);
    for (const char* k : {"ndiff_bottom", "pdiff_top", "polycont_y0", "ndiff_top_max", "pdiff_bottom_min", "nwell_bottom",
                          "nwell_overhang", "nsdm_top", "psdm_bottom", "rail_implant", "tap_psdm_top", "tap_nsdm_bottom", "ptap_bottom",
                          "ptap_top", "ntap_bottom", "ntap_top", "tap_width"})
        take(rows, "rows", k);
    {
        const toml::node& n = entry(path, tm, "template", "site_name");
        if (!n.is_string()) throw InputError(path, line_of(n), "'site_name' must be a string");
        R.site_name = *n.value<std::string>();
        const toml::node& m = entry(path, tm, "template", "max_sites");
        auto v = m.value<int64_t>();
        if (!v || *v < 1 || *v > 200) throw InputError(path, line_of(m), "'max_sites' must be a whole number from 1 to 200");
        R.max_sites = static_cast<int>(*v);
        const toml::node& a = entry(path, tm, "template", "access_rows");
        if (!a.is_array() || a.as_array()->empty()) throw InputError(path, line_of(a), "'access_rows' must be a list of numbers");
        for (auto&& e : *a.as_array()) R.access_rows.push_back(length(path, e, "access_rows"));
        tline["access_rows"] = line_of(a);
    }

    // The template's numbers against the windows its rules give.
    auto need = [&](bool ok, const std::string& key, const std::string& why) {
        if (!ok) throw InputError(path, tline.count(key) ? tline[key] : 0, "'" + key + "' = " + fmt_um(R.t[key]) + ": " + why);
    };
    auto& t = R.t;
    auto rr = [&](const char* k) { return R.rule(k); };
    need(t["height"] % t["met1_track_pitch"] == 0 && 2 * t["met1_track_y0"] == t["met1_track_pitch"], "height",
         "must be a whole number of met1 pitches with tracks at half a pitch, so that rows flip onto the same tracks");
    need(t["vert_track_pitch"] == t["site_width"] && 2 * t["vert_track_x0"] == t["site_width"], "vert_track_x0",
         "vertical tracks must lie at the centre of each site");
    need(2 * t["column_pitch"] == t["site_width"] && 2 * t["column_x0"] == t["column_pitch"], "column_x0",
         "columns must be at half the site pitch, with cell edges between columns");
    need(t["column_pitch"] >= rr("licon_size") / 2 + rr("licon_space_gate") + rr("poly_width") / 2, "column_pitch",
         "a contact column and a gate column must keep licon.11");
    need(t["column_pitch"] - rr("poly_width") / 2 + rr("licon_size") / 2 + rr("licon_enc_diff") >= rr("diff_past_gate"),
         "column_pitch", "the diffusion past a gate must reach poly.7");
    need(t["rail_met1_width"] >= 260 && t["rail_met1_width"] <= 510, "rail_met1_width",
         "must lie from 0.26 (pdngen joins met1 to met4 from there) to 0.51 (an access pad at y = 0.51 keeps m1.2)");
    need(t["rail_li1_width"] >= rr("li_width"), "rail_li1_width", "must keep li.1");
    Coord pad_half = rr("mcon_size") / 2 + rr("met1_enc_mcon");
    for (Coord y : R.access_rows) {
        bool on_track = (y - t["met1_track_y0"]) % t["met1_track_pitch"] == 0;
        bool clear = y - pad_half >= t["rail_met1_width"] / 2 + rr("met1_space") &&
                     y + pad_half <= t["height"] - t["rail_met1_width"] / 2 - rr("met1_space");
        if (!on_track || !clear)
            throw InputError(path, tline["access_rows"], "access row " + fmt_um(y) +
                                                             (on_track ? " is too near a rail for m1.2" : " is not on a met1 track"));
    }
    need(t["ndiff_bottom"] == rr("poly_endcap") + rr("poly_space") / 2, "ndiff_bottom", "must be poly.8 plus half of poly.2");
    need(t["pdiff_top"] == t["height"] - t["ndiff_bottom"], "pdiff_top", "must mirror ndiff_bottom");
    Coord pc_top = t["polycont_y0"] + rr("licon_size");
    need(t["ndiff_top_max"] == t["polycont_y0"] - rr("licon_space_diff"), "ndiff_top_max", "must be polycont_y0 less licon.14");
    need(t["pdiff_bottom_min"] == pc_top + rr("licon_space_psdm") + rr("implant_enc_diff"), "pdiff_bottom_min",
         "must be the poly licon's top plus licon.9 and psd.5a");
    need(t["polycont_y0"] - rr("licon_enc_poly_end") - t["ndiff_top_max"] >= rr("poly_space_diff") &&
             t["pdiff_bottom_min"] - (pc_top + rr("licon_enc_poly_end")) >= rr("poly_space_diff"),
         "polycont_y0", "the poly pad must keep poly.4 to both diffusion rows");
    need(t["nwell_bottom"] >= t["ndiff_top_max"] + rr("nwell_space_ndiff") &&
             t["nwell_bottom"] <= t["pdiff_bottom_min"] - rr("nwell_enc_pdiff"),
         "nwell_bottom", "must lie in [ndiff_top_max + difftap.9, pdiff_bottom_min - difftap.8]");
    need(t["height"] + t["nwell_overhang"] - t["nwell_bottom"] >= rr("nwell_width"), "nwell_overhang", "the nwell must keep nwell.1");
    need(t["nsdm_top"] == t["ndiff_top_max"] + rr("implant_enc_diff"), "nsdm_top", "must be ndiff_top_max plus nsd.5a");
    need(t["psdm_bottom"] >= pc_top + rr("licon_space_psdm") && t["psdm_bottom"] <= t["pdiff_bottom_min"] - rr("implant_enc_diff"),
         "psdm_bottom", "must keep licon.9 to the poly licon and psd.5a to the lowest p diffusion");
    need(t["nsdm_top"] >= rr("implant_width") && t["height"] - t["psdm_bottom"] >= rr("implant_width"), "nsdm_top",
         "implant bands must keep nsd.1/psd.1");
    // A tap's implants: the logic cells' own at both rail lines, so that no tap meets a logic cell corner to corner.
    need(2 * t["rail_implant"] >= rr("implant_width"), "rail_implant", "the band across a rail line must keep nsd.1/psd.1");
    need(t["tap_psdm_top"] >= t["psdm_bottom"] + rr("implant_width"), "tap_psdm_top",
         "must overlap a logic cell's psdm band by nsd.1/psd.1, so that the two merge without a neck");
    need(t["tap_nsdm_bottom"] >= t["tap_psdm_top"] && t["tap_nsdm_bottom"] >= t["nsdm_top"] + rr("implant_space"), "tap_nsdm_bottom",
         "must lie above the tap's psdm and keep nsd.2 to a logic cell's nsdm band");
    need(t["ptap_bottom"] >= t["rail_implant"] + rr("implant_enc_diff"), "ptap_bottom", "must keep psd.5a above the rail-line nsdm");
    need(t["ptap_top"] + rr("implant_enc_diff") <= t["tap_psdm_top"] && t["ptap_top"] <= t["nwell_bottom"] - rr("ptap_space_nwell"),
         "ptap_top", "must keep psd.5a inside the tap's psdm band and difftap.11 to the nwell");
    need(t["ntap_bottom"] >= t["tap_nsdm_bottom"] + rr("implant_enc_diff") &&
             t["ntap_bottom"] >= t["nwell_bottom"] + rr("nwell_enc_ntap"),
         "ntap_bottom", "must keep nsd.5a inside the tap's nsdm band and difftap.10 inside the nwell");
    need(t["ntap_top"] <= t["height"] - t["rail_implant"] - rr("implant_enc_diff"), "ntap_top",
         "must keep nsd.5a below the rail-line psdm");
    need(t["ntap_top"] - t["ntap_bottom"] >= rr("licon_size") + 2 * rr("licon_enc_tap_end"), "ntap_top",
         "the ntap must hold a licon with licon.7");
    need(t["tap_width"] >= rr("licon_size") && t["tap_width"] <= t["site_width"] - rr("diff_space"), "tap_width",
         "must hold a licon and keep difftap.3 to the next tap");
    need(t["ptap_top"] - t["ptap_bottom"] >= rr("licon_size") + 2 * rr("licon_enc_tap_end"), "ptap_top",
         "the ptap must hold a licon with licon.7");
    need(t["nwell_overhang"] >= rr("nwell_enc_ntap"), "nwell_overhang", "a row end must keep difftap.10");

    // [access]
    const toml::table& access = table_at(path, top, "access");
    {
        const toml::node& v = entry(path, access, "access", "vias");
        const toml::array* vias = v.as_array();
        if (!vias || vias->empty()) throw InputError(path, line_of(v), "'vias' must be a list of { name, met1_pad } tables");
        const Coord least = rr("mcon_size") + 2 * rr("met1_enc_mcon");
        for (auto&& item : *vias) {
            const toml::table* via = item.as_table();
            if (!via) throw InputError(path, line_of(item), "an entry of 'vias' must be a table { name, met1_pad }");
            const toml::node* name = via->get("name");
            if (!name || !name->is_string() || name->value<std::string>()->empty())
                throw InputError(path, line_of(item), "an entry of 'vias' lacks a 'name' string");
            AccessVia a;
            a.name = *name->value<std::string>();
            for (auto& other : R.access_vias)
                if (other.name == a.name) throw InputError(path, line_of(item), "via '" + a.name + "' is listed twice");
            const toml::node* pad = via->get("met1_pad");
            const toml::array* size = pad ? pad->as_array() : nullptr;
            if (!size || size->size() != 2)
                throw InputError(path, line_of(pad ? *pad : item), "via '" + a.name + "': 'met1_pad' must be [width, height]");
            a.pad_width = length(path, (*size)[0], "met1_pad");
            a.pad_height = length(path, (*size)[1], "met1_pad");
            if (a.pad_width < least || a.pad_height < least)
                throw InputError(path, line_of(*pad), "via '" + a.name + "': met1_pad " + fmt_um(a.pad_width) + " x " + fmt_um(a.pad_height) +
                                                          " does not enclose an mcon (" + fmt_um(rr("mcon_size")) + ") with m1.4 (" +
                                                          fmt_um(rr("met1_enc_mcon")) + ") on every side");
            R.access_vias.push_back(a);
        }

        const toml::node& w = entry(path, access, "access", "stub_widths");
        auto widths = w.is_integer() ? w.value<int64_t>() : std::nullopt;
        if (!widths || *widths < 1 || *widths > 100) throw InputError(path, line_of(w), "'stub_widths' must be a whole number from 1 to 100");
        R.stub_widths = static_cast<int>(*widths);

        const toml::node& d = entry(path, access, "access", "stub_directions");
        const toml::array* directions = d.as_array();
        if (!directions || directions->empty()) throw InputError(path, line_of(d), "'stub_directions' must be a list of \"E\", \"W\", \"N\", \"S\"");
        for (auto&& item : *directions) {
            auto letter = item.value<std::string>();
            if (!item.is_string() || letter->size() != 1 || std::string("EWNS").find(*letter) == std::string::npos)
                throw InputError(path, line_of(item), "a stub direction must be one of \"E\", \"W\", \"N\", \"S\"");
            if (R.stub_directions.find(*letter) != std::string::npos)
                throw InputError(path, line_of(item), "stub direction \"" + *letter + "\" is listed twice");
            R.stub_directions += *letter;
        }
    }

    // [devices]
    const toml::table& dev = table_at(path, top, "devices");
    auto str = [&](const char* key) {
        const toml::node& n = entry(path, dev, "devices", key);
        if (!n.is_string()) throw InputError(path, line_of(n), std::string("'") + key + "' must be a string");
        return *n.value<std::string>();
    };
    R.nfet = str("nfet");
    R.pfet = str("pfet");
    R.pfet_hvt = str("pfet_hvt");
    {
        const toml::node& w = entry(path, dev, "devices", "min_w");
        R.min_w = length(path, w, "min_w");
        if (R.min_w < 420) throw InputError(path, line_of(w), "'min_w' is below 0.42 um, where the combined models have no bin");
        const toml::node& l = entry(path, dev, "devices", "min_l");
        R.min_l = length(path, l, "min_l");
        if (R.min_l < rr("poly_width")) throw InputError(path, line_of(l), "'min_l' is below poly.1a");
    }

    // Layer maps
    const toml::table& layers = table_at(path, top, "layers");
    const toml::table& gds = table_at(path, layers, "gds");
    for (auto&& [k, node] : gds) {
        const toml::array* a = node.as_array();
        if (!a || a->size() != 2 || !(*a)[0].is_integer() || !(*a)[1].is_integer())
            throw InputError(path, line_of(node), "gds layer '" + std::string(k.str()) + "' must be [layer, datatype]");
        R.gds[std::string(k.str())] = {static_cast<int>(*(*a)[0].value<int64_t>()), static_cast<int>(*(*a)[1].value<int64_t>())};
    }
    const toml::table& mag = table_at(path, layers, "magic");
    for (auto&& [k, node] : mag) {
        if (!node.is_string()) throw InputError(path, line_of(node), "magic type '" + std::string(k.str()) + "' must be a string");
        R.magic[std::string(k.str())] = *node.value<std::string>();
    }
    for (const char* k : {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "npc",
                          "boundary", "li1_pin", "li1_label", "met1_pin", "met1_label", "nwell_pin", "nwell_label",
                          "pwell_pin", "pwell_label"})
        if (!R.gds.count(k)) throw InputError(path, line_of(gds), std::string("[layers.gds] lacks '") + k + "'");
    for (const char* k : {"nwell", "pwell", "ndiff", "pdiff", "nmos", "pmos", "ndiffc", "pdiffc", "ptap", "ntap", "ptapc",
                          "ntapc", "poly", "polycont", "li1", "mcon", "met1"})
        if (!R.magic.count(k)) throw InputError(path, line_of(mag), std::string("[layers.magic] lacks '") + k + "'");
    return R;
}

}  // namespace elgen
