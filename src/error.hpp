// Errors that name the file and line of a bad input.
#pragma once
#include <stdexcept>
#include <string>

namespace elgen {

struct InputError : std::runtime_error {
    InputError(const std::string& file, long line, const std::string& what)
        : std::runtime_error(file + (line > 0 ? ":" + std::to_string(line) : std::string()) + ": " + what) {}
};

}  // namespace elgen
