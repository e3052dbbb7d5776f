#include <limits>
#include "cellspec.hpp"

#include "error.hpp"
#include "toml_file.hpp"

namespace elgen {

namespace {

std::vector<std::string> strings(const std::string& file, const toml::table& top, const char* key) {
    const toml::node* n = top.get(key);
    if (!n) throw InputError(file, 0, std::string("lacks '") + key + "'");
    const toml::array* a = n->as_array();
    if (!a) throw InputError(file, line_of(*n), std::string("'") + key + "' must be a list of pin names");
    std::vector<std::string> out;
    for (auto&& e : *a) {
        if (!e.is_string()) throw InputError(file, line_of(e), std::string("'") + key + "' must hold strings");
        out.push_back(*e.value<std::string>());
    }
    return out;
}
}  // namespace

CellSpec read_cellspec(const std::string& path, int template_max_sites) {
    CellSpec C;
    C.file = path;
    toml::table top = parse_toml(path);
    for (auto&& [k, node] : top) {
        std::string key(k.str());
        // [char] belongs to the characteriser.
        if (key != "name" && key != "kind" && key != "inputs" && key != "outputs" && key != "function" && key != "solve" &&
            key != "char" && key != "cluster")
            throw InputError(path, line_of(node), "unknown key '" + key + "'");
    }
    auto str = [&](const char* key) {
        const toml::node* n = top.get(key);
        if (!n) throw InputError(path, 0, std::string("lacks '") + key + "'");
        if (!n->is_string()) throw InputError(path, line_of(*n), std::string("'") + key + "' must be a string");
        return *n->value<std::string>();
    };
    C.name = str("name");
    C.kind = str("kind");
    if (C.kind != "logic" && C.kind != "tap")
        throw InputError(path, line_of(*top.get("kind")), "kind must be \"logic\" or \"tap\"");
    C.inputs = strings(path, top, "inputs");
    C.outputs = strings(path, top, "outputs");
    if (const toml::node* f = top.get("function")) {
        if (!f->is_table()) throw InputError(path, line_of(*f), "[function] must be a table");
        for (auto&& [k, v] : *f->as_table()) {
            if (!v.is_string()) throw InputError(path, line_of(v), "a function must be a string");
            C.function[std::string(k.str())] = *v.value<std::string>();
        }
    }
    for (auto& o : C.outputs)
        if (!C.function.count(o)) throw InputError(path, 0, "output " + o + " has no [function] entry");
    const toml::node* s = top.get("solve");
    if (!s || !s->is_table()) throw InputError(path, 0, "lacks [solve]");
    const toml::table& st = *s->as_table();
    const toml::node* rl = st.get("rlimit");
    if (!rl) throw InputError(path, line_of(st), "[solve] lacks 'rlimit'");
    auto rv = rl->value<int64_t>();
    if (!rv || *rv < 1) throw InputError(path, line_of(*rl), "'rlimit' must be a positive whole number");
    // z3 takes rlimit as a 32-bit unsigned parameter and wraps a larger count.
    if (*rv > static_cast<int64_t>(std::numeric_limits<unsigned>::max()))
        throw InputError(path, line_of(*rl), "'rlimit' is past z3's largest count, " +
                         std::to_string(std::numeric_limits<unsigned>::max()));
    C.rlimit = static_cast<unsigned long>(*rv);
    const toml::node* ms = st.get("max_sites");
    if (!ms) throw InputError(path, line_of(st), "[solve] lacks 'max_sites'");
    auto mv = ms->value<int64_t>();
    if (!mv || *mv < 1 || *mv > template_max_sites)
        throw InputError(path, line_of(*ms), "'max_sites' must be from 1 to the template's " + std::to_string(template_max_sites));
    C.max_sites = static_cast<int>(*mv);
    if (const toml::node* cl = top.get("cluster")) {
        const toml::array* a = cl->as_array();
        if (!a) throw InputError(path, line_of(*cl), "'cluster' must be an array of tables ([[cluster]])");
        for (auto&& e : *a) {
            const toml::table* t = e.as_table();
            if (!t) throw InputError(path, line_of(e), "each [[cluster]] must be a table");
            ClusterSpec k;
            k.line = line_of(e);
            for (auto&& [key, v] : *t) {
                std::string name(key.str());
                if (name != "name" && name != "n" && name != "p") throw InputError(path, line_of(v), "unknown key '" + name + "' in [[cluster]]");
            }
            const toml::node* nm = t->get("name");
            if (!nm || !nm->is_string()) throw InputError(path, k.line, "a [[cluster]] needs a string 'name'");
            k.name = *nm->value<std::string>();
            for (const char* row : {"n", "p"}) {
                const toml::node* r = t->get(row);
                if (!r) continue;
                const toml::array* list = r->as_array();
                if (!list) throw InputError(path, line_of(*r), std::string("'") + row + "' of a [[cluster]] must be a list of device names");
                for (auto&& d : *list) {
                    if (!d.is_string()) throw InputError(path, line_of(d), std::string("'") + row + "' of a [[cluster]] must hold strings");
                    (row[0] == 'n' ? k.n : k.p).push_back(*d.value<std::string>());
                }
            }
            if (k.n.empty() && k.p.empty()) throw InputError(path, k.line, "cluster " + k.name + " names no device");
            for (auto& other : C.clusters)
                if (other.name == k.name) throw InputError(path, k.line, "cluster " + k.name + " is named twice");
            C.clusters.push_back(std::move(k));
        }
    }
    return C;
}

}  // namespace elgen
