#pragma once

#include <stdexcept>
#include <string>

namespace cellchar {

// every failure carries a message ID and names the cell, corner, file or job it concerns
class CharError : public std::runtime_error {
public:
    CharError(const std::string& id, const std::string& message)
        : std::runtime_error(id + " " + message), id_(id) {}
    const std::string& id() const { return id_; }

private:
    std::string id_;
};

}  // namespace cellchar
