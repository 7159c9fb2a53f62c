#pragma once

#include <catch2/catch_test_macros.hpp>

#include <stdexcept>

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
