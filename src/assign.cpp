// Cut files (JSON) and fixed assignments (TOML) of a grid problem.
#include <cctype>
#include <fstream>
#include <map>
#include <memory>
#include <set>
#include <sstream>

#include "error.hpp"
#include "model.hpp"
#include "toml_file.hpp"

namespace elgen {

namespace {

// JSON, as far as a cut file needs it: objects, lists, strings and whole numbers.
struct Value {
    enum Kind { object, list, string, integer, other } kind = other;
    std::map<std::string, Value> members;
    std::vector<Value> items;
    std::string text;
    long long number = 0;
};

struct Parser {
    const std::string& s;
    size_t i = 0;
    std::string error;

    void space() {
        while (i < s.size() && std::isspace(static_cast<unsigned char>(s[i]))) ++i;
    }
    bool fail(const std::string& why) {
        if (error.empty()) error = why + " at byte " + std::to_string(i);
        return false;
    }
    bool literal(const char* word) {
        size_t n = std::char_traits<char>::length(word);
        if (s.compare(i, n, word) != 0) return fail("unexpected text");
        i += n;
        return true;
    }
    bool string(std::string& out) {
        if (s[i] != '"') return fail("expected a string");
        for (++i; i < s.size() && s[i] != '"'; ++i) {
            if (s[i] == '\\') {
                if (++i >= s.size() || std::string("\"\\/").find(s[i]) == std::string::npos) return fail("unsupported escape");
            }
            out += s[i];
        }
        if (i >= s.size()) return fail("unterminated string");
        ++i;
        return true;
    }
    bool value(Value& v) {
        space();
        if (i >= s.size()) return fail("unexpected end");
        char c = s[i];
        if (c == '{') {
            v.kind = Value::object;
            ++i;
            space();
            if (i < s.size() && s[i] == '}') return ++i, true;
            for (;;) {
                space();
                std::string key;
                if (i >= s.size() || !string(key)) return fail("expected a key");
                space();
                if (i >= s.size() || s[i] != ':') return fail("expected ':'");
                ++i;
                if (v.members.count(key)) return fail("key '" + key + "' twice");
                if (!value(v.members[key])) return false;
                space();
                if (i < s.size() && s[i] == ',') { ++i; continue; }
                if (i < s.size() && s[i] == '}') return ++i, true;
                return fail("expected ',' or '}'");
            }
        }
        if (c == '[') {
            v.kind = Value::list;
            ++i;
            space();
            if (i < s.size() && s[i] == ']') return ++i, true;
            for (;;) {
                v.items.emplace_back();
                if (!value(v.items.back())) return false;
                space();
                if (i < s.size() && s[i] == ',') { ++i; continue; }
                if (i < s.size() && s[i] == ']') return ++i, true;
                return fail("expected ',' or ']'");
            }
        }
        if (c == '"') {
            v.kind = Value::string;
            return string(v.text);
        }
        if (c == '-' || std::isdigit(static_cast<unsigned char>(c))) {
            size_t start = i;
            if (c == '-') ++i;
            while (i < s.size() && std::isdigit(static_cast<unsigned char>(s[i]))) ++i;
            if (i < s.size() && (s[i] == '.' || s[i] == 'e' || s[i] == 'E')) {
                while (i < s.size() && (std::isdigit(static_cast<unsigned char>(s[i])) || std::string(".eE+-").find(s[i]) != std::string::npos)) ++i;
                return true;  // a number that is no whole number: kind other
            }
            if (i == start + (c == '-')) return fail("expected a number");
            v.kind = Value::integer;
            try {
                v.number = std::stoll(s.substr(start, i - start));
            } catch (const std::exception&) {
                return fail("number out of range");
            }
            return true;
        }
        if (c == 't') return v.text = "true", literal("true");
        if (c == 'f') return v.text = "false", literal("false");
        if (c == 'n') return literal("null");
        return fail("unexpected character");
    }
};

}  // namespace

// CUT FILES

CutPool read_cuts(const Problem& P, const std::string& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw InputError(path, 0, "cannot be read");
    std::stringstream text;
    text << in.rdbuf();
    const std::string body = text.str();
    Parser parser{body};
    Value top;
    if (!parser.value(top) || (parser.space(), parser.i != body.size() && parser.fail("text after the end")))
        throw InputError(path, 0, "not JSON (" + parser.error + ")");
    auto refuse = [&](const std::string& where, const std::string& why) -> void { throw InputError(path, 0, where + ": " + why); };
    if (top.kind != Value::object) refuse("top level", "is not an object");
    auto& o = top.members;
    for (const char* key : {"format", "generated_by", "cell", "cuts", "placement_cuts"})
        if (!o.count(key)) refuse(key, "missing");
    for (auto& [key, value] : o)
        if (key != "format" && key != "generated_by" && key != "cell" && key != "cuts" && key != "placement_cuts")
            refuse(key, "is no key of a cut file");
    if (o["format"].kind != Value::string || o["format"].text != "elbrix-cuts/2") refuse("format", "is not \"elbrix-cuts/2\"");
    if (o["cell"].kind != Value::string || o["cell"].text != P.cell) refuse("cell", "is not " + P.cell);
    if (o["cuts"].kind != Value::list) refuse("cuts", "is not a list");
    std::vector<Cut> cuts;
    const auto& list = o["cuts"].items;
    for (size_t i = 0; i < list.size(); ++i) {
        const std::string at = "cuts[" + std::to_string(i) + "]";
        if (list[i].kind != Value::object) refuse(at, "is not an object");
        const auto& item = list[i].members;
        for (auto& [key, value] : item)
            if (key != "net" && key != "u" && key != "v" && key != "inside" && key != "edges" && key != "outside")
                refuse(at, "unknown key '" + key + "'");
        auto integer = [&](const char* key) {
            auto it = item.find(key);
            if (it == item.end()) refuse(at + "." + key, "missing");
            if (it->second.kind != Value::integer || it->second.number < -1000000000 || it->second.number > 1000000000)
                refuse(at + "." + key, "is not an integer");
            return static_cast<int>(it->second.number);
        };
        auto integers = [&](const char* key) {
            auto it = item.find(key);
            if (it == item.end()) refuse(at + "." + key, "missing");
            if (it->second.kind != Value::list) refuse(at + "." + key, "is not a list");
            std::vector<int> out;
            for (auto& e : it->second.items) {
                if (e.kind != Value::integer || e.number < -1000000000 || e.number > 1000000000)
                    refuse(at + "." + key, "holds something other than an integer");
                out.push_back(static_cast<int>(e.number));
            }
            return out;
        };
        Cut cut;
        cut.net = integer("net");
        cut.u = integer("u");
        cut.v = integer("v");
        cut.inside = integers("inside");
        cut.edges = integers("edges");
        cut.outside = integers("outside");
        check_cut(P, cut, path + ": " + at);
        cuts.push_back(std::move(cut));
    }

    // PLACEMENT CUTS: devices by name at one of their places, each once, in the problem's order; the
    // width 0 (not named) or 1 .. max_sites; least and sum both -1 (not named) or both from 0.
    if (o["placement_cuts"].kind != Value::list) refuse("placement_cuts", "is not a list");
    std::vector<PlacementCut> placement;
    const auto& plist = o["placement_cuts"].items;
    for (size_t i = 0; i < plist.size(); ++i) {
        const std::string at = "placement_cuts[" + std::to_string(i) + "]";
        if (plist[i].kind != Value::object) refuse(at, "is not an object");
        const auto& item = plist[i].members;
        for (const char* key : {"devices", "width", "least", "sum"})
            if (!item.count(key)) refuse(at + "." + key, "missing");
        for (auto& [key, value] : item)
            if (key != "devices" && key != "width" && key != "least" && key != "sum") refuse(at, "unknown key '" + key + "'");
        auto whole = [&](const char* key, long long low, long long high) {
            const Value& v = item.at(key);
            if (v.kind != Value::integer || v.number < low || v.number > high)
                refuse(at + "." + key, "is not a whole number from " + std::to_string(low) + " to " + std::to_string(high));
            return v.number;
        };
        PlacementCut pc;
        pc.width = static_cast<int>(whole("width", 0, P.max_sites));
        pc.least = whole("least", -1, 1000000000);
        pc.sum = whole("sum", -1, 1000000000);
        if ((pc.least < 0) != (pc.sum < 0)) refuse(at, "names least and sum together or neither");
        if (item.at("devices").kind != Value::list) refuse(at + ".devices", "is not a list");
        int last = -1;
        for (auto& dv : item.at("devices").items) {
            if (dv.kind != Value::object || dv.members.size() != 3 || !dv.members.count("name") || !dv.members.count("gate_column") ||
                !dv.members.count("flip"))
                refuse(at + ".devices", "an entry is not {name, gate_column, flip}");
            const Value &name = dv.members.at("name"), &column = dv.members.at("gate_column"), &flip = dv.members.at("flip");
            if (name.kind != Value::string) refuse(at + ".devices", "a name is not a string");
            int d = -1;
            for (size_t k = 0; k < P.devices.size(); ++k)
                if (P.devices[k].device->name == name.text) d = static_cast<int>(k);
            if (d < 0) refuse(at + ".devices", "'" + name.text + "' is no device of the problem");
            if (d <= last) refuse(at + ".devices", "'" + name.text + "' is out of the problem's order or named twice");
            last = d;
            if (flip.kind != Value::other || (flip.text != "true" && flip.text != "false"))
                refuse(at + ".devices", name.text + "'s flip is not a Boolean");
            int j = -1;
            if (column.kind == Value::integer)
                for (size_t k = 0; k < P.devices[d].places.size(); ++k)
                    if (P.devices[d].places[k].gate_column == column.number) j = static_cast<int>(k);
            if (j < 0) refuse(at + ".devices", name.text + "'s gate_column is none of its places");
            pc.devices.push_back({d, j, flip.text == "true"});
        }
        placement.push_back(std::move(pc));
    }
    return {std::move(cuts), std::move(placement)};
}

std::string cuts_json(const Problem& P, const std::vector<Cut>& cuts, const std::vector<PlacementCut>& placement) {
    std::ostringstream o;
    auto ints = [&](const std::vector<int>& v) {
        std::string s = "[";
        for (size_t i = 0; i < v.size(); ++i) s += (i ? ", " : "") + std::to_string(v[i]);
        return s + "]";
    };
    o << "{\n  \"format\": \"elbrix-cuts/2\",\n  \"generated_by\": \"elgen\",\n  \"cell\": \"" << P.cell << "\",\n  \"cuts\": [";
    for (size_t i = 0; i < cuts.size(); ++i) {
        const Cut& c = cuts[i];
        o << (i ? ",\n    " : "\n    ") << "{\"net\": " << c.net << ", \"u\": " << c.u << ", \"v\": " << c.v << ", \"inside\": " << ints(c.inside)
          << ", \"edges\": " << ints(c.edges) << ", \"outside\": " << ints(c.outside) << "}";
    }
    o << (cuts.empty() ? "],\n" : "\n  ],\n") << "  \"placement_cuts\": [";
    for (size_t i = 0; i < placement.size(); ++i) {
        const PlacementCut& pc = placement[i];
        o << (i ? ",\n    " : "\n    ") << "{\"devices\": [";
        for (size_t k = 0; k < pc.devices.size(); ++k) {
            const auto& a = pc.devices[k];
            o << (k ? ", " : "") << "{\"name\": \"" << P.devices[a.device].device->name << "\", \"gate_column\": "
              << P.devices[a.device].places[a.place].gate_column << ", \"flip\": " << (a.flip ? "true" : "false") << "}";
        }
        o << "], \"width\": " << pc.width << ", \"least\": " << pc.least << ", \"sum\": " << pc.sum << "}";
    }
    o << (placement.empty() ? "]\n}\n" : "\n  ]\n}\n");
    return o.str();
}

// FIXED ASSIGNMENTS

std::string fixed_toml(const Problem& P, const Solution& S, const std::string& first_line) {
    std::ostringstream o;
    auto sep = [](int k) { return std::string(k ? "," : "") + (k % 6 ? " " : "\n  "); };
    o << first_line << "\nformat = \"elbrix-fixed-assignment/1\"\ncell = \"" << P.cell << "\"\nwidth = " << S.sites << "\n\n[devices]\n";
    for (size_t d = 0; d < P.devices.size(); ++d)
        o << P.devices[d].device->name << " = { gate_column = " << P.devices[d].places[S.place[d]].gate_column
          << ", flip = " << (S.flip[d] ? "true" : "false") << " }\n";
    o << "\n[routing]\nedges = [";
    int k = 0;
    for (size_t e = 0; e < P.edges.size(); ++e)
        if (S.on[e]) o << sep(k++) << "\"" << P.edges[e].name << "\"";
    o << "\n]\nflags = [";
    k = 0;
    for (size_t f = 0; f < P.flags.size(); ++f)
        if (S.flag[f]) o << sep(k++) << "\"" << P.flags[f].name << "\"";
    o << "\n]\n\n[routing.nets]\n";
    for (size_t n = 1; n <= P.nets.size(); ++n) {
        o << P.nets[n - 1] << " = [";
        k = 0;
        for (size_t v = 0; v < P.nodes.size(); ++v)
            if (S.net[v] == static_cast<int>(n) && !P.nodes[v].net) o << sep(k++) << "\"" << P.nodes[v].name << "\"";
        o << "\n]\n";
    }
    return o.str();
}


Fixed read_fixed(const Problem& P, const std::string& path) {
    toml::table top = parse_toml(path);
    Fixed F;
    F.file = path;
    auto refuse = [&](const toml::node* n, const std::string& why) -> void { throw InputError(path, n ? line_of(*n) : 0, why); };
    for (auto&& [k, node] : top) {
        std::string key(k.str());
        if (key != "format" && key != "cell" && key != "width" && key != "devices" && key != "routing")
            refuse(&node, "unknown key '" + key + "'");
    }
    const toml::node* form = top.get("format");
    if (!form || form->value<std::string>() != std::string("elbrix-fixed-assignment/1")) refuse(form, "format is not \"elbrix-fixed-assignment/1\"");
    const toml::node* cell = top.get("cell");
    if (!cell || cell->value<std::string>() != P.cell) refuse(cell, "cell is not " + P.cell);
    const toml::node* width = top.get("width");
    if (!width || !width->is_integer()) refuse(width, "'width' must be a whole number of sites");
    const int64_t w = *width->value<int64_t>();
    if (w < 1 || w > P.max_sites) refuse(width, "'width' must be from 1 to the problem's " + std::to_string(P.max_sites));
    F.width = static_cast<int>(w);

    // PLACEMENT
    const toml::node* devices = top.get("devices");
    if (!devices || !devices->is_table()) refuse(devices, "lacks [devices]");
    std::map<std::string, int> device_of;
    for (size_t d = 0; d < P.devices.size(); ++d) device_of[P.devices[d].device->name] = static_cast<int>(d);
    F.place.assign(P.devices.size(), -1);
    F.flip.assign(P.devices.size(), false);
    for (auto&& [k, node] : *devices->as_table()) {
        std::string name(k.str());
        auto it = device_of.find(name);
        if (it == device_of.end()) refuse(&node, "no device '" + name + "' in the problem");
        const toml::table* t = node.as_table();
        if (!t) refuse(&node, name + ": must be { gate_column = G, flip = F }");
        for (auto&& [kk, vv] : *t)
            if (kk.str() != "gate_column" && kk.str() != "flip") refuse(&vv, name + ": unknown key '" + std::string(kk.str()) + "'");
        const toml::node* g = t->get("gate_column");
        const toml::node* f = t->get("flip");
        if (!g || !g->is_integer()) refuse(&node, name + ": 'gate_column' must be a whole number");
        if (!f || !f->is_boolean()) refuse(&node, name + ": 'flip' must be true or false");
        const PDevice& D = P.devices[it->second];
        for (size_t j = 0; j < D.places.size(); ++j)
            if (D.places[j].gate_column == *g->value<int64_t>()) F.place[it->second] = static_cast<int>(j);
        if (F.place[it->second] < 0) refuse(g, name + ": gate column " + std::to_string(*g->value<int64_t>()) + " is none of its places");
        F.flip[it->second] = *f->value<bool>();
    }
    for (size_t d = 0; d < P.devices.size(); ++d)
        if (F.place[d] < 0) refuse(devices, "device " + P.devices[d].device->name + " is missing");

    // ROUTING: every variable
    const toml::node* routing = top.get("routing");
    if (!routing) return F;
    if (!routing->is_table()) refuse(routing, "[routing] must be a table");
    const toml::table& r = *routing->as_table();
    for (auto&& [k, node] : r)
        if (k.str() != "nets" && k.str() != "edges" && k.str() != "flags") refuse(&node, "[routing]: unknown key '" + std::string(k.str()) + "'");
    const toml::node* nets = r.get("nets");
    if (!nets || !nets->is_table()) refuse(routing, "[routing] lacks [routing.nets]");
    F.routing = true;
    std::map<std::string, int> node_of, edge_of, flag_of;
    for (size_t v = 0; v < P.nodes.size(); ++v) node_of[P.nodes[v].name] = static_cast<int>(v);
    for (size_t e = 0; e < P.edges.size(); ++e) edge_of[P.edges[e].name] = static_cast<int>(e);
    for (size_t f = 0; f < P.flags.size(); ++f) flag_of[P.flags[f].name] = static_cast<int>(f);
    F.net.assign(P.nodes.size(), 0);
    for (size_t v = 0; v < P.nodes.size(); ++v) F.net[v] = P.nodes[v].net;
    std::set<int> listed;
    for (auto&& [k, node] : *nets->as_table()) {
        std::string net(k.str());
        int id = P.net_id(net);
        if (!id) refuse(&node, "no net '" + net + "' in the problem");
        const toml::array* list = node.as_array();
        if (!list) refuse(&node, net + ": must be a list of node names");
        for (auto&& item : *list) {
            auto name = item.value<std::string>();
            if (!name) refuse(&item, net + ": a node name must be a string");
            auto it = node_of.find(*name);
            if (it == node_of.end()) refuse(&item, "no node '" + *name + "' in the problem");
            if (!listed.insert(it->second).second) refuse(&item, "node " + *name + " is given twice");
            if (P.nodes[it->second].net && P.nodes[it->second].net != id) refuse(&item, "node " + *name + " is fixed to another net");
            F.net[it->second] = id;
        }
    }
    auto names = [&](const char* key, const std::map<std::string, int>& index, std::vector<bool>& out, size_t size) {
        out.assign(size, false);
        const toml::node* n = r.get(key);
        if (!n) return;
        const toml::array* list = n->as_array();
        if (!list) refuse(n, std::string("[routing] '") + key + "' must be a list of names");
        for (auto&& item : *list) {
            auto name = item.value<std::string>();
            if (!name) refuse(&item, std::string("[routing] '") + key + "' must hold strings");
            auto it = index.find(*name);
            if (it == index.end()) refuse(&item, std::string("no ") + (key[0] == 'e' ? "edge" : "flag") + " '" + *name + "' in the problem");
            if (out[it->second]) refuse(&item, *name + " is given twice");
            out[it->second] = true;
        }
    };
    names("edges", edge_of, F.on, P.edges.size());
    names("flags", flag_of, F.flag, P.flags.size());
    return F;
}

}  // namespace elgen
