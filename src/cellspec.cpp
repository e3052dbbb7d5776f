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
            key != "char")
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
    return C;
}

}  // namespace elgen
