#pragma once

#include <ostream>
#include <string>

#include "builder.hpp"

namespace cellgen {

const char* magic_name(Layer layer);

class MagWriter {
public:
    virtual ~MagWriter() = default;
    virtual void write(const CellLayout& layout, std::ostream& out) const = 0;
};

// Magic's .mag text form for sky130A at magscale 1 2
class SkyMagWriter : public MagWriter {
public:
    explicit SkyMagWriter(std::string generator) : generator_(std::move(generator)) {}
    void write(const CellLayout& layout, std::ostream& out) const override;

private:
    std::string generator_;
};

}  // namespace cellgen
