#include "rules.hpp"

#include <cmath>
#include <iomanip>
#include <optional>
#include <sstream>
#include <tuple>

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

double number(const std::string& file, const toml::node& node, const std::string& key) {
    if (auto value = node.value<double>()) return *value;
    throw InputError(file, line_of(node), "'" + key + "' must be a number");
}

// Every length is a multiple of Magic's 5 nm unit.
Coord length(const std::string& file, const toml::node& node, const std::string& key) {
    double value = number(file, node, key);
    Coord rounded = nm(value);
    if (std::fabs(value * 1000.0 - static_cast<double>(rounded)) > 1e-6 || rounded % 5 != 0) {
        std::ostringstream text;
        text << "'" << key << "' = " << value << " is not on the 0.005 um grid";
        throw InputError(file, line_of(node), text.str());
    }
    return rounded;
}

const toml::table& table_at(const std::string& file, const toml::table& top, const std::string& key) {
    const toml::node* node = top.get(key);
    if (!node || !node->is_table()) throw InputError(file, 0, "table [" + key + "] is missing");
    return *node->as_table();
}

const toml::node& entry(const std::string& file, const toml::table& table, const std::string& table_name, const std::string& key) {
    const toml::node* node = table.get(key);
    if (!node) throw InputError(file, line_of(table), "[" + table_name + "] lacks '" + key + "'");
    return *node;
}

std::string in_um(double nanometres) {
    std::ostringstream text;
    text << std::setprecision(10) << nanometres / 1000.0;
    return text.str();
}

// A JSON string.
std::string quoted(const std::string& text) {
    std::ostringstream out;
    out << '"';
    for (unsigned char c : text) {
        if (c == '"' || c == '\\') out << '\\' << c;
        else if (c < 0x20) out << "\\u" << std::hex << std::setw(4) << std::setfill('0') << static_cast<int>(c) << std::dec;
        else out << c;
    }
    out << '"';
    return out.str();
}

// A [width, height] pair of lengths.
std::pair<Coord, Coord> size_pair(const std::string& file, const toml::node* node, const toml::node& owner, const std::string& via,
                                  const std::string& key) {
    const toml::array* size = node ? node->as_array() : nullptr;
    if (!size || size->size() != 2)
        throw InputError(file, line_of(node ? *node : owner), "via '" + via + "': '" + key + "' must be [width, height]");
    return {length(file, (*size)[0], key), length(file, (*size)[1], key)};
}

}  // namespace

Rules read_rules(const std::string& path) {
    Rules R;
    R.file = path;
    toml::table top = parse_toml(path);

    // KIT RULES: each known to the kit, none past the kit's limit
    const toml::table& rules = table_at(path, top, "rules");
    for (auto&& [k, node] : rules) {
        std::string key(k.str());
        auto found = kit_limits().find(key);
        if (found == kit_limits().end()) throw InputError(path, line_of(node), "unknown rule '" + key + "'");
        double value = number(path, node, key);
        const KitLimit& limit = found->second;
        bool past = limit.exact ? std::fabs(value - limit.least) > 1e-9 : value < limit.least - 1e-9;
        if (past) {
            std::ostringstream text;
            text << "'" << key << "' = " << value << " is past the kit's " << limit.rule << " ("
                 << (limit.exact ? "exactly " : "at least ") << limit.least << ")";
            throw InputError(path, line_of(node), text.str());
        }
        if (key == "li_min_area") R.li_min_area = value;
        else if (key == "met1_min_area") R.met1_min_area = value;
        else if (key == "met1_min_hole") R.met1_min_hole = value;
        else R.r[key] = length(path, node, key);
    }
    for (auto& [k, limit] : kit_limits())
        if (!rules.get(k)) throw InputError(path, line_of(rules), "[rules] lacks '" + k + "' (" + limit.rule + ")");

    // TEMPLATE AND ROWS
    const toml::table& template_table = table_at(path, top, "template");
    const toml::table& rows = table_at(path, top, "rows");
    std::map<std::string, long> template_line;
    auto take = [&](const toml::table& table, const std::string& table_name, const std::string& key) {
        const toml::node& node = entry(path, table, table_name, key);
        R.t[key] = length(path, node, key);
        template_line[key] = line_of(node);
    };
    for (const char* k : {"height", "site_width", "met1_track_y0", "met1_track_pitch", "vert_track_x0", "vert_track_pitch",
                          "column_x0", "column_pitch", "rail_met1_width", "rail_li1_width", "rise_end"})
        take(template_table, "template", k);
    for (const char* k : {"ndiff_bottom", "pdiff_top", "polycont_y0", "ndiff_top_max", "pdiff_bottom_min", "nwell_bottom",
                          "nwell_overhang", "nsdm_top", "psdm_bottom", "rail_implant", "tap_psdm_top", "tap_nsdm_bottom", "ptap_bottom",
                          "ptap_top", "ntap_bottom", "ntap_top", "tap_width"})
        take(rows, "rows", k);
    {
        const toml::node& name = entry(path, template_table, "template", "site_name");
        if (!name.is_string()) throw InputError(path, line_of(name), "'site_name' must be a string");
        R.site_name = *name.value<std::string>();
        const toml::node& sites = entry(path, template_table, "template", "max_sites");
        auto count = sites.value<int64_t>();
        if (!count || *count < 1 || *count > 200)
            throw InputError(path, line_of(sites), "'max_sites' must be a whole number from 1 to 200");
        R.max_sites = static_cast<int>(*count);
        const toml::node& access_rows = entry(path, template_table, "template", "access_rows");
        if (!access_rows.is_array() || access_rows.as_array()->empty())
            throw InputError(path, line_of(access_rows), "'access_rows' must be a list of numbers");
        for (auto&& row : *access_rows.as_array()) R.access_rows.push_back(length(path, row, "access_rows"));
        template_line["access_rows"] = line_of(access_rows);
    }

    // TEMPLATE WINDOWS: the template's numbers against the windows its rules give
    auto need = [&](bool ok, const std::string& key, const std::string& why) {
        long line = template_line.count(key) ? template_line[key] : 0;
        if (!ok) throw InputError(path, line, "'" + key + "' = " + in_um(R.t[key]) + ": " + why);
    };
    auto& value = R.t;
    auto rule = [&](const char* k) { return R.rule(k); };
    need(value["height"] % value["met1_track_pitch"] == 0 && 2 * value["met1_track_y0"] == value["met1_track_pitch"], "height",
         "must be a whole number of met1 pitches with tracks at half a pitch, so that rows flip onto the same tracks");
    need(value["vert_track_pitch"] == value["site_width"] && 2 * value["vert_track_x0"] == value["site_width"], "vert_track_x0",
         "vertical tracks must lie at the centre of each site");
    need(2 * value["column_pitch"] == value["site_width"] && 2 * value["column_x0"] == value["column_pitch"], "column_x0",
         "columns must be at half the site pitch, with cell edges between columns");
    need(value["column_pitch"] >= rule("licon_size") / 2 + rule("licon_space_gate") + rule("poly_width") / 2, "column_pitch",
         "a contact column and a gate column must keep licon.11");
    need(value["column_pitch"] - rule("poly_width") / 2 + rule("licon_size") / 2 + rule("licon_enc_diff") >= rule("diff_past_gate"),
         "column_pitch", "the diffusion past a gate must reach poly.7");
    need(2 * value["rise_end"] >= rule("met1_width"), "rise_end", "a rise must reach half of m1.1 past its rows to fill the corner with a wire");
    need(value["rail_met1_width"] >= 260 && value["rail_met1_width"] <= 510, "rail_met1_width",
         "must lie from 0.26 (pdngen joins met1 to met4 from there) to 0.51 (an access pad at y = 0.51 keeps m1.2)");
    need(value["rail_li1_width"] >= rule("li_width"), "rail_li1_width", "must keep li.1");
    Coord pad_half = rule("mcon_size") / 2 + rule("met1_enc_mcon");
    for (Coord y : R.access_rows) {
        bool on_track = (y - value["met1_track_y0"]) % value["met1_track_pitch"] == 0;
        bool clear = y - pad_half >= value["rail_met1_width"] / 2 + rule("met1_space") &&
                     y + pad_half <= value["height"] - value["rail_met1_width"] / 2 - rule("met1_space");
        if (!on_track || !clear)
            throw InputError(path, template_line["access_rows"],
                             "access row " + in_um(y) + (on_track ? " is too near a rail for m1.2" : " is not on a met1 track"));
    }
    need(value["ndiff_bottom"] == rule("poly_endcap") + rule("poly_space") / 2, "ndiff_bottom", "must be poly.8 plus half of poly.2");
    need(value["pdiff_top"] == value["height"] - value["ndiff_bottom"], "pdiff_top", "must mirror ndiff_bottom");
    Coord polycont_top = value["polycont_y0"] + rule("licon_size");
    need(value["ndiff_top_max"] == value["polycont_y0"] - rule("licon_space_diff"), "ndiff_top_max", "must be polycont_y0 less licon.14");
    need(value["pdiff_bottom_min"] == polycont_top + rule("licon_space_psdm") + rule("implant_enc_diff"), "pdiff_bottom_min",
         "must be the poly licon's top plus licon.9 and psd.5a");
    need(value["polycont_y0"] - rule("licon_enc_poly_end") - value["ndiff_top_max"] >= rule("poly_space_diff") &&
             value["pdiff_bottom_min"] - (polycont_top + rule("licon_enc_poly_end")) >= rule("poly_space_diff"),
         "polycont_y0", "the poly pad must keep poly.4 to both diffusion rows");
    need(value["nwell_bottom"] >= value["ndiff_top_max"] + rule("nwell_space_ndiff") &&
             value["nwell_bottom"] <= value["pdiff_bottom_min"] - rule("nwell_enc_pdiff"),
         "nwell_bottom", "must lie in [ndiff_top_max + difftap.9, pdiff_bottom_min - difftap.8]");
    need(value["height"] + value["nwell_overhang"] - value["nwell_bottom"] >= rule("nwell_width"), "nwell_overhang",
         "the nwell must keep nwell.1");
    need(value["nsdm_top"] == value["ndiff_top_max"] + rule("implant_enc_diff"), "nsdm_top", "must be ndiff_top_max plus nsd.5a");
    need(value["psdm_bottom"] >= polycont_top + rule("licon_space_psdm") &&
             value["psdm_bottom"] <= value["pdiff_bottom_min"] - rule("implant_enc_diff"),
         "psdm_bottom", "must keep licon.9 to the poly licon and psd.5a to the lowest p diffusion");
    need(value["nsdm_top"] >= rule("implant_width") && value["height"] - value["psdm_bottom"] >= rule("implant_width"), "nsdm_top",
         "implant bands must keep nsd.1/psd.1");
    // A tap's implants: the logic cells' own at both rail lines, so that no tap meets a logic cell corner to corner.
    need(2 * value["rail_implant"] >= rule("implant_width"), "rail_implant", "the band across a rail line must keep nsd.1/psd.1");
    need(value["tap_psdm_top"] >= value["psdm_bottom"] + rule("implant_width"), "tap_psdm_top",
         "must overlap a logic cell's psdm band by nsd.1/psd.1, so that the two merge without a neck");
    need(value["tap_nsdm_bottom"] >= value["tap_psdm_top"] && value["tap_nsdm_bottom"] >= value["nsdm_top"] + rule("implant_space"),
         "tap_nsdm_bottom", "must lie above the tap's psdm and keep nsd.2 to a logic cell's nsdm band");
    need(value["ptap_bottom"] >= value["rail_implant"] + rule("implant_enc_diff"), "ptap_bottom",
         "must keep psd.5a above the rail-line nsdm");
    need(value["ptap_top"] + rule("implant_enc_diff") <= value["tap_psdm_top"] &&
             value["ptap_top"] <= value["nwell_bottom"] - rule("ptap_space_nwell"),
         "ptap_top", "must keep psd.5a inside the tap's psdm band and difftap.11 to the nwell");
    need(value["ntap_bottom"] >= value["tap_nsdm_bottom"] + rule("implant_enc_diff") &&
             value["ntap_bottom"] >= value["nwell_bottom"] + rule("nwell_enc_ntap"),
         "ntap_bottom", "must keep nsd.5a inside the tap's nsdm band and difftap.10 inside the nwell");
    need(value["ntap_top"] <= value["height"] - value["rail_implant"] - rule("implant_enc_diff"), "ntap_top",
         "must keep nsd.5a below the rail-line psdm");
    need(value["ntap_top"] - value["ntap_bottom"] >= rule("licon_size") + 2 * rule("licon_enc_tap_end"), "ntap_top",
         "the ntap must hold a licon with licon.7");
    need(value["tap_width"] >= rule("licon_size") && value["tap_width"] <= value["site_width"] - rule("diff_space"), "tap_width",
         "must hold a licon and keep difftap.3 to the next tap");
    need(value["ptap_top"] - value["ptap_bottom"] >= rule("licon_size") + 2 * rule("licon_enc_tap_end"), "ptap_top",
         "the ptap must hold a licon with licon.7");
    need(value["nwell_overhang"] >= rule("nwell_enc_ntap"), "nwell_overhang", "a row end must keep difftap.10");

    // ACCESS POINTS
    const toml::table& access = table_at(path, top, "access");
    {
        const toml::node& vias_node = entry(path, access, "access", "vias");
        const toml::array* vias = vias_node.as_array();
        if (!vias || vias->empty())
            throw InputError(path, line_of(vias_node), "'vias' must be a list of { name, met1_pad, li1_landing } tables");
        const Coord least_pad = rule("mcon_size") + 2 * rule("met1_enc_mcon");
        for (auto&& item : *vias) {
            const toml::table* fields = item.as_table();
            if (!fields) throw InputError(path, line_of(item), "an entry of 'vias' must be a table { name, met1_pad, li1_landing }");
            const toml::node* name = fields->get("name");
            if (!name || !name->is_string() || name->value<std::string>()->empty())
                throw InputError(path, line_of(item), "an entry of 'vias' lacks a 'name' string");
            AccessVia parsed;
            parsed.name = *name->value<std::string>();
            for (auto& other : R.access_vias)
                if (other.name == parsed.name) throw InputError(path, line_of(item), "via '" + parsed.name + "' is listed twice");
            for (auto&& [k, node] : *fields)
                if (k.str() != "name" && k.str() != "met1_pad" && k.str() != "li1_landing")
                    throw InputError(path, line_of(node), "via '" + parsed.name + "': unknown key '" + std::string(k.str()) + "'");

            const toml::node* pad = fields->get("met1_pad");
            std::tie(parsed.pad_width, parsed.pad_height) = size_pair(path, pad, item, parsed.name, "met1_pad");
            const std::string pad_size = in_um(parsed.pad_width) + " x " + in_um(parsed.pad_height);
            if (parsed.pad_width < least_pad || parsed.pad_height < least_pad)
                throw InputError(path, line_of(*pad), "via '" + parsed.name + "': met1_pad " + pad_size + " does not enclose an mcon (" +
                                                          in_um(rule("mcon_size")) + ") with m1.4 (" + in_um(rule("met1_enc_mcon")) +
                                                          ") on every side");

            // The landing must lie inside the li1 node under the point, so that in elgen's grid it never
            // leaves the pin and makes no notch against the pin's own li1 (li.3).
            const toml::node* landing = fields->get("li1_landing");
            std::tie(parsed.landing_width, parsed.landing_height) = size_pair(path, landing, item, parsed.name, "li1_landing");
            const std::string landing_size = in_um(parsed.landing_width) + " x " + in_um(parsed.landing_height);
            if (parsed.landing_width < rule("mcon_size") || parsed.landing_height < rule("mcon_size"))
                throw InputError(path, line_of(*landing), "via '" + parsed.name + "': li1_landing " + landing_size +
                                                              " does not cover an mcon (" + in_um(rule("mcon_size")) + ")");
            if (parsed.landing_width > rule("li_width") || parsed.landing_height > rule("li_width"))
                throw InputError(path, line_of(*landing), "via '" + parsed.name + "': li1_landing " + landing_size +
                                                              " does not fit the li1 node under the point (" + in_um(rule("li_width")) +
                                                              " square, li.1)");
            R.access_vias.push_back(parsed);
        }

        const toml::node& widths_node = entry(path, access, "access", "stub_widths");
        auto widths = widths_node.is_integer() ? widths_node.value<int64_t>() : std::nullopt;
        if (!widths || *widths < 1 || *widths > 100)
            throw InputError(path, line_of(widths_node), "'stub_widths' must be a whole number from 1 to 100");
        R.stub_widths = static_cast<int>(*widths);

        const toml::node& directions_node = entry(path, access, "access", "stub_directions");
        const toml::array* directions = directions_node.as_array();
        if (!directions || directions->empty())
            throw InputError(path, line_of(directions_node), "'stub_directions' must be a list of \"E\", \"W\", \"N\", \"S\"");
        for (auto&& item : *directions) {
            auto letter = item.value<std::string>();
            if (!item.is_string() || letter->size() != 1 || std::string("EWNS").find(*letter) == std::string::npos)
                throw InputError(path, line_of(item), "a stub direction must be one of \"E\", \"W\", \"N\", \"S\"");
            if (R.stub_directions.find(*letter) != std::string::npos)
                throw InputError(path, line_of(item), "stub direction \"" + *letter + "\" is listed twice");
            R.stub_directions += *letter;
        }
    }

    // DEVICES
    const toml::table& devices = table_at(path, top, "devices");
    auto model_name = [&](const char* key) {
        const toml::node& node = entry(path, devices, "devices", key);
        if (!node.is_string()) throw InputError(path, line_of(node), std::string("'") + key + "' must be a string");
        return *node.value<std::string>();
    };
    R.nfet = model_name("nfet");
    R.pfet = model_name("pfet");
    R.pfet_hvt = model_name("pfet_hvt");
    {
        const toml::node& width = entry(path, devices, "devices", "min_w");
        R.min_w = length(path, width, "min_w");
        if (R.min_w < 420) throw InputError(path, line_of(width), "'min_w' is below 0.42 um, where the combined models have no bin");
        const toml::node& gate_length = entry(path, devices, "devices", "min_l");
        R.min_l = length(path, gate_length, "min_l");
        if (R.min_l < rule("poly_width")) throw InputError(path, line_of(gate_length), "'min_l' is below poly.1a");
    }

    // LAYER MAPS
    const toml::table& layers = table_at(path, top, "layers");
    const toml::table& gds = table_at(path, layers, "gds");
    for (auto&& [k, node] : gds) {
        const toml::array* pair = node.as_array();
        if (!pair || pair->size() != 2 || !(*pair)[0].is_integer() || !(*pair)[1].is_integer())
            throw InputError(path, line_of(node), "gds layer '" + std::string(k.str()) + "' must be [layer, datatype]");
        R.gds[std::string(k.str())] = {static_cast<int>(*(*pair)[0].value<int64_t>()), static_cast<int>(*(*pair)[1].value<int64_t>())};
    }
    const toml::table& magic = table_at(path, layers, "magic");
    for (auto&& [k, node] : magic) {
        if (!node.is_string()) throw InputError(path, line_of(node), "magic type '" + std::string(k.str()) + "' must be a string");
        R.magic[std::string(k.str())] = *node.value<std::string>();
    }
    for (const char* k : {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "nsdm", "psdm", "npc",
                          "boundary", "li1_pin", "li1_label", "met1_pin", "met1_label", "nwell_pin", "nwell_label",
                          "pwell_pin", "pwell_label"})
        if (!R.gds.count(k)) throw InputError(path, line_of(gds), std::string("[layers.gds] lacks '") + k + "'");
    for (const char* k : {"nwell", "pwell", "ndiff", "pdiff", "nmos", "pmos", "ndiffc", "pdiffc", "ptap", "ntap", "ptapc",
                          "ntapc", "poly", "polycont", "li1", "mcon", "met1"})
        if (!R.magic.count(k)) throw InputError(path, line_of(magic), std::string("[layers.magic] lacks '") + k + "'");
    return R;
}

// The first field says where the file comes from; the scorer refuses any other format.
std::string access_json(const Rules& R) {
    auto size_text = [](Coord width, Coord height) { return "[" + in_um(width) + ", " + in_um(height) + "]"; };
    const Coord met1_width = R.rule("met1_width");
    std::ostringstream out;
    out << "{\n  \"generated\": " << quoted("by elgen --access-json from " + R.file + " [access]; do not edit") << ",\n"
        << "  \"format\": \"elbrix access definition 1\",\n"
        << "  \"vias\": [";
    for (size_t i = 0; i < R.access_vias.size(); ++i) {
        const AccessVia& via = R.access_vias[i];
        out << (i ? "," : "") << "\n    {\"name\": " << quoted(via.name) << ", \"met1_pad\": " << size_text(via.pad_width, via.pad_height)
            << ", \"li1_landing\": " << size_text(via.landing_width, via.landing_height) << "}";
    }
    out << "\n  ],\n"
        << "  \"li1_space\": " << in_um(R.rule("li_space")) << ",\n"
        << "  \"met1_space\": " << in_um(R.rule("met1_space")) << ",\n"
        << "  \"met1_width\": " << in_um(met1_width) << ",\n"
        << "  \"stub_reach\": " << in_um((R.stub_widths + 0.5) * static_cast<double>(met1_width)) << ",\n"
        << "  \"stub_directions\": [";
    for (size_t i = 0; i < R.stub_directions.size(); ++i) out << (i ? ", " : "") << "\"" << R.stub_directions[i] << "\"";
    out << "]\n}\n";
    return out.str();
}

}  // namespace elgen
