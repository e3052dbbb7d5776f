#include "netlist.hpp"

#include <algorithm>
#include <cctype>
#include <cmath>
#include <fstream>
#include <sstream>

#include "error.hpp"

namespace elgen {

namespace {

std::string lower(std::string s) {
    std::transform(s.begin(), s.end(), s.begin(), [](unsigned char c) { return static_cast<char>(std::tolower(c)); });
    return s;
}

// A size in um, as the kit's CDL writes it (w=0.42), or with a unit suffix (0.42u, 420n).
Coord parse_size(const std::string& file, long line, const std::string& key, const std::string& text) {
    size_t used = 0;
    double v = 0;
    try {
        v = std::stod(text, &used);
    } catch (...) {
        throw InputError(file, line, key + "=" + text + " is not a number");
    }
    std::string unit = lower(text.substr(used));
    double um;
    if (unit.empty()) um = v;
    else if (unit == "u") um = v;
    else if (unit == "n") um = v / 1000.0;
    else throw InputError(file, line, key + "=" + text + " has an unknown unit");
    if (!(um > 0)) throw InputError(file, line, key + "=" + text + " must be positive");
    Coord c = nm(um);
    if (std::fabs(um * 1000.0 - static_cast<double>(c)) > 1e-6 || c % 5 != 0)
        throw InputError(file, line, key + "=" + text + " is not on the 0.005 um grid");
    return c;
}

}  // namespace

Netlist read_cdl(const std::string& path) {
    std::ifstream in(path);
    if (!in) throw InputError(path, 0, "cannot be read");
    Netlist N;
    N.file = path;
    // Logical lines: '+' continues the previous one; '*' starts a comment line; '$' an inline comment.
    std::vector<std::pair<long, std::string>> lines;
    std::string raw;
    long no = 0;
    while (std::getline(in, raw)) {
        ++no;
        auto cut = raw.find('$');
        if (cut != std::string::npos) raw.erase(cut);
        std::string s = raw;
        s.erase(0, s.find_first_not_of(" \t\r"));
        if (s.empty() || s[0] == '*') continue;
        if (s[0] == '+') {
            if (lines.empty()) throw InputError(path, no, "continuation line with nothing to continue");
            lines.back().second += " " + s.substr(1);
            continue;
        }
        lines.emplace_back(no, s);
    }
    bool open = false, closed = false;
    for (auto& [ln, s] : lines) {
        std::istringstream is(s);
        std::vector<std::string> tok;
        for (std::string w; is >> w;) tok.push_back(w);
        std::string head = lower(tok[0]);
        if (head == ".subckt") {
            if (open || closed) throw InputError(path, ln, "only one .SUBCKT is allowed");
            if (tok.size() < 2) throw InputError(path, ln, ".SUBCKT without a name");
            N.name = tok[1];
            N.ports.assign(tok.begin() + 2, tok.end());
            open = true;
        } else if (head == ".ends") {
            if (!open) throw InputError(path, ln, ".ENDS without .SUBCKT");
            open = false;
            closed = true;
        } else if (head[0] == 'm' || head[0] == 'x') {
            if (!open) throw InputError(path, ln, "device outside the .SUBCKT");
            Device d;
            d.line = ln;
            std::vector<std::string> pos;
            for (size_t i = 0; i < tok.size(); ++i) {
                auto eq = tok[i].find('=');
                if (eq == std::string::npos) {
                    pos.push_back(tok[i]);
                    continue;
                }
                std::string key = lower(tok[i].substr(0, eq));
                std::string val = tok[i].substr(eq + 1);
                if (key == "w") d.w = parse_size(path, ln, "w", val);
                else if (key == "l") d.l = parse_size(path, ln, "l", val);
                else if (key == "m" || key == "mult" || key == "nf") {
                    if (val != "1") throw InputError(path, ln, key + "=" + val + ": only single devices are drawn; write each finger");
                } else if (key == "ad" || key == "as" || key == "pd" || key == "ps") {
                    // Junction areas and perimeters are the simulator's; the layout draws its own.
                } else throw InputError(path, ln, "unknown device parameter '" + key + "'");
            }
            if (pos.size() != 6) throw InputError(path, ln, "a device needs name, drain, gate, source, body and model");
            d.name = pos[0];
            d.drain = pos[1];
            d.gate = pos[2];
            d.source = pos[3];
            d.body = pos[4];
            d.model = pos[5];
            if (d.w == 0 || d.l == 0) throw InputError(path, ln, "device " + d.name + " lacks w= or l=");
            N.devices.push_back(d);
        } else {
            throw InputError(path, ln, "cannot read '" + tok[0] + "'");
        }
    }
    if (N.name.empty()) throw InputError(path, 0, "no .SUBCKT");
    if (open) throw InputError(path, lines.back().first, ".SUBCKT " + N.name + " has no .ENDS");
    return N;
}

}  // namespace elgen
