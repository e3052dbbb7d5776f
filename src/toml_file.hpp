// Reading a TOML file with errors that name the file and line.
#pragma once
#include <string>
#include <toml++/toml.hpp>

#include "error.hpp"

namespace elgen {

inline long line_of(const toml::node& n) { return static_cast<long>(n.source().begin.line); }

inline toml::table parse_toml(const std::string& path) {
    try {
        return toml::parse_file(path);
    } catch (const toml::parse_error& e) {
        const auto& src = e.source();
        if (src.begin.line == 0) throw InputError(path, 0, std::string("cannot be read: ") + std::string(e.description()));
        throw InputError(path, static_cast<long>(src.begin.line), std::string(e.description()));
    }
}

}  // namespace elgen
