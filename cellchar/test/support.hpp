#pragma once

#include <catch2/catch_test_macros.hpp>

#include <cstdlib>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <string>

#include "error.hpp"

// the CharError that a call throws; no error at all fails the test case
template <typename Call>
cellchar::CharError call_error(Call call)
{
    try {
        call();
    } catch (const cellchar::CharError& error) {
        return error;
    }
    FAIL("no CharError");
    throw std::logic_error("unreachable");
}

// the kit's root, as cellchar finds it
inline std::string pdk_root()
{
    const char* root = std::getenv("PDK_ROOT");
    return root && *root ? root : "/opt/pdk";
}

// a whole file; a file that cannot be read fails the test case
inline std::string read_text(const std::string& path)
{
    std::ifstream stream(path, std::ios::binary);
    REQUIRE(stream);
    std::ostringstream text;
    text << stream.rdbuf();
    return text.str();
}
