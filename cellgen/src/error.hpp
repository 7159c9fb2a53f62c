#pragma once

#include <stdexcept>
#include <string>

namespace cellgen {

// every failure carries a message ID and names the cell, and where it applies the net or device and the rule
class GenError : public std::runtime_error {
public:
    GenError(const std::string& id, const std::string& message)
        : std::runtime_error(id + " " + message), id_(id) {}
    const std::string& id() const { return id_; }

private:
    std::string id_;
};

}  // namespace cellgen
