#include "mag_writer.hpp"

#include <map>
#include <set>

namespace cellgen {

const char* magic_name(Layer layer) {
    switch (layer) {
        case Layer::Nwell: return "nwell";
        case Layer::Pwell: return "pwell";
        case Layer::Ndiff: return "ndiff";
        case Layer::Pdiff: return "pdiff";
        case Layer::Nmos: return "nmos";
        case Layer::Pmoshvt: return "pmoshvt";
        case Layer::Ndiffc: return "ndiffc";
        case Layer::Pdiffc: return "pdiffc";
        case Layer::Poly: return "poly";
        case Layer::Polycont: return "polycont";
        case Layer::Locali: return "locali";
        case Layer::Viali: return "viali";
        case Layer::Metal1: return "metal1";
    }
    return "";
}

void SkyMagWriter::write(const CellLayout& layout, std::ostream& out) const {
    // Magic paints in file order and a contact wins over the layers it joins,
    // so contacts come after every plain layer.
    static const Layer order[] = {Layer::Nwell,  Layer::Pwell,  Layer::Ndiff,  Layer::Pdiff,    Layer::Nmos,
                                  Layer::Pmoshvt, Layer::Poly,  Layer::Locali, Layer::Metal1,   Layer::Ndiffc,
                                  Layer::Pdiffc, Layer::Polycont, Layer::Viali};
    std::map<Layer, std::set<Rect>> paint;
    for (const auto& shape : layout.shapes) paint[shape.layer].insert(shape.rect);

    out << "magic\n";
    out << "tech sky130A\n";
    out << "magscale 1 2\n";
    out << "timestamp 0\n";
    for (Layer layer : order) {
        auto found = paint.find(layer);
        if (found == paint.end() || found->second.empty()) continue;
        out << "<< " << magic_name(layer) << " >>\n";
        for (const auto& r : found->second) out << "rect " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1 << "\n";
    }

    out << "<< labels >>\n";
    std::map<int, const Label*> by_port;
    for (const auto& label : layout.labels) by_port[label.port] = &label;
    for (const auto& [port, label] : by_port) {
        const Rect& r = label->rect;
        out << "flabel " << magic_name(label->layer) << " s " << r.x0 << " " << r.y0 << " " << r.x1 << " " << r.y1
            << " 0 FreeSans 200 0 0 0 " << label->net << "\n";
        out << "port " << port << " nsew " << label->use << " " << label->direction << "\n";
    }

    out << "<< properties >>\n";
    out << "string GENERATOR " << generator_ << "\n";
    for (const auto& [key, value] : layout.properties) out << "string " << key << " " << value << "\n";
    out << "<< end >>\n";
}

}  // namespace cellgen
