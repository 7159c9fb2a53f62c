#pragma once

#include <catch2/catch_test_macros.hpp>

#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>
#include <system_error>

#include "circuit.hpp"
#include "error.hpp"
#include "flow.hpp"
#include "placer.hpp"
#include "tech.hpp"

namespace cellgen_test {

namespace fs = std::filesystem;

inline cellgen::Request request(const std::string& cell, const std::string& schematic,
                                const std::string& layout = "free.layout") {
    return {cell, CELLGEN_CASES "/" + schematic, CELLGEN_CASES "/" + layout, CELLGEN_TECH};
}

inline cellgen::GenError failure(const cellgen::Request& request) {
    try {
        cellgen::generate(request);
    } catch (const cellgen::GenError& error) {
        return error;
    }
    FAIL("cellgen generated " << request.cell << " without an error");
    throw std::logic_error("unreachable");
}

inline cellgen::Coord units(double um) { return std::llround(um / 0.005); }

inline cellgen::Circuit circuit_of(const cellgen::Request& request) {
    return cellgen::read_circuit(request.schematic, request.cell, cellgen::Tech::load(request.tech));
}

inline int least_sites(const cellgen::Request& request) {
    cellgen::Tech tech = cellgen::Tech::load(request.tech);
    cellgen::Circuit circuit = cellgen::read_circuit(request.schematic, request.cell, tech);
    return cellgen::EulerPlacer().place(circuit, cellgen::LayoutSpec{}, tech).sites;
}

inline std::string contents(const fs::path& path) {
    std::ifstream in(path, std::ios::binary);
    std::ostringstream text;
    text << in.rdbuf();
    return text.str();
}

// own folder per test process, because ctest may run tests in parallel
class Scratch {
public:
    explicit Scratch(const std::string& name)
        : path_(fs::temp_directory_path() / ("cellgen_test_" + name + "_" + std::to_string(::getpid()))) {
        fs::remove_all(path_);
        fs::create_directories(path_);
    }
    ~Scratch() {
        std::error_code ignored;
        fs::remove_all(path_, ignored);
    }
    fs::path operator/(const std::string& name) const { return path_ / name; }

private:
    fs::path path_;
};

// the command line's exit status, or -1 where it did not exit
inline int run_cellgen(const cellgen::Request& request, const fs::path& out, const fs::path& errors,
                       const fs::path& output = "/dev/null") {
    std::string command = std::string("'") + CELLGEN_BINARY + "' --cell '" + request.cell + "' --schematic '" +
                          request.schematic + "' --layout '" + request.layout + "' --tech '" + request.tech + "' --out '" +
                          out.string() + "' >'" + output.string() + "' 2>'" + errors.string() + "'";
    int status = std::system(command.c_str());
    return WIFEXITED(status) ? WEXITSTATUS(status) : -1;
}

}  // namespace cellgen_test
