#include "liberty_writer.hpp"

#include <algorithm>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>

#include "error.hpp"
#include "log_text.hpp"

namespace cellchar {

namespace {

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.7g", value);
    return text;
}

std::string list(const std::vector<double>& values)
{
    std::string text;
    for (const double value : values)
        text += (text.empty() ? "" : ", ") + number(value);
    return "\"" + text + "\"";
}

class Writer {
public:
    void open(const std::string& head)
    {
        line(head + " {");
        ++depth_;
    }

    void close()
    {
        --depth_;
        line("}");
    }

    void attribute(const std::string& name, const std::string& value) { line(name + " : " + value + ";"); }
    void quoted(const std::string& name, const std::string& value) { attribute(name, "\"" + value + "\""); }

    void table(const std::string& kind, const std::string& template_name, const Table& table)
    {
        open(kind + " (\"" + template_name + "\")");
        line("index_1 (" + list(table.index_1) + ");");
        if (!table.index_2.empty())
            line("index_2 (" + list(table.index_2) + ");");
        // a one-index table keeps one value a row and is written as one list
        std::string rows;
        if (table.index_2.empty()) {
            std::vector<double> column;
            for (const auto& row : table.values)
                column.push_back(row.at(0));
            rows = list(column);
        } else {
            for (std::size_t row = 0; row < table.values.size(); ++row)
                rows += (row == 0 ? "" : ", \\\n" + std::string(4 * depth_ + 8, ' ')) + list(table.values[row]);
        }
        line("values (" + rows + ");");
        close();
    }

    void line(const std::string& text) { out_ << std::string(4 * depth_, ' ') << text << "\n"; }
    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
    int depth_ = 0;
};

const char* kDelayTemplate = "delay_template";
const char* kConstraintTemplate = "constraint_template";
const char* kPulseTemplate = "pulse_template";
const char* kOutputPowerTemplate = "output_power_template";
const char* kInputPowerTemplate = "input_power_template";

struct TemplateIndex {
    const char* variable = nullptr;
    std::vector<double> values;
};

void write_template(Writer& writer, const char* group, const char* name, const TemplateIndex& first,
                    const TemplateIndex& second = {})
{
    writer.open(std::string(group) + " (\"" + name + "\")");
    writer.attribute("variable_1", first.variable);
    if (second.variable)
        writer.attribute("variable_2", second.variable);
    writer.line("index_1 (" + list(first.values) + ");");
    if (second.variable)
        writer.line("index_2 (" + list(second.values) + ");");
    writer.close();
}

void write_header(Writer& writer, const std::string& library, const Corner& corner, const Grids& grids)
{
    writer.open("library (\"" + library + "\")");
    writer.line("technology (\"cmos\");");
    writer.quoted("delay_model", "table_lookup");
    writer.quoted("time_unit", "1ns");
    writer.quoted("voltage_unit", "1V");
    writer.quoted("current_unit", "1mA");
    writer.quoted("pulling_resistance_unit", "1kohm");
    writer.quoted("leakage_power_unit", "1nW");
    writer.line("capacitive_load_unit (1, \"pf\");");
    writer.attribute("nom_process", "1");
    writer.attribute("nom_temperature", number(corner.temp));
    writer.attribute("nom_voltage", number(corner.vdd));
    writer.open("operating_conditions (\"" + corner.name + "\")");
    writer.attribute("process", "1");
    writer.attribute("temperature", number(corner.temp));
    writer.attribute("voltage", number(corner.vdd));
    writer.close();
    writer.quoted("default_operating_conditions", corner.name);
    for (const char* edge : {"rise", "fall"}) {
        writer.attribute(std::string("input_threshold_pct_") + edge, "50");
        writer.attribute(std::string("output_threshold_pct_") + edge, "50");
        writer.attribute(std::string("slew_lower_threshold_pct_") + edge, "20");
        writer.attribute(std::string("slew_upper_threshold_pct_") + edge, "80");
    }
    writer.attribute("slew_derate_from_library", "1");
    writer.attribute("default_max_transition", number(grids.transition.back()));
    writer.attribute("default_cell_leakage_power", "0");
    writer.attribute("default_fanout_load", "1");
    writer.attribute("default_inout_pin_cap", "0");
    writer.attribute("default_input_pin_cap", "0");
    writer.attribute("default_output_pin_cap", "0");
    writer.line("voltage_map (\"VPWR\", " + number(corner.vdd) + ");");
    writer.line("voltage_map (\"VGND\", 0);");
    writer.line("voltage_map (\"VPB\", " + number(corner.vdd) + ");");
    writer.line("voltage_map (\"VNB\", 0);");

    write_template(writer, "lu_table_template", kDelayTemplate, {"input_net_transition", grids.transition},
                   {"total_output_net_capacitance", grids.load});
    write_template(writer, "lu_table_template", kConstraintTemplate,
                   {"related_pin_transition", grids.related_transition},
                   {"constrained_pin_transition", grids.constrained_transition});
    write_template(writer, "lu_table_template", kPulseTemplate, {"related_pin_transition", grids.pulse_transition});
    write_template(writer, "power_lut_template", kOutputPowerTemplate, {"input_transition_time", grids.transition},
                   {"total_output_net_capacitance", grids.load});
    write_template(writer, "power_lut_template", kInputPowerTemplate,
                   {"input_transition_time", grids.power_transition});
}

void write_supplies(Writer& writer)
{
    const std::pair<const char*, const char*> supplies[] = {
        {"VGND", "primary_ground"}, {"VNB", "pwell"}, {"VPB", "nwell"}, {"VPWR", "primary_power"}};
    for (const auto& [name, type] : supplies) {
        writer.open(std::string("pg_pin (\"") + name + "\")");
        writer.attribute("pg_type", type);
        writer.quoted("voltage_name", name);
        if (std::string(type) == "pwell" || std::string(type) == "nwell")
            writer.attribute("physical_connection", "device_layer");
        writer.close();
    }
}

void write_input(Writer& writer, const CellView& cell, const std::string& pin)
{
    const Description& description = *cell.description;
    const CellResults& results = *cell.results;
    writer.open("pin (\"" + pin + "\")");
    writer.attribute("direction", "input");
    writer.attribute("clock", description.is_clock(pin) ? "true" : "false");
    for (const auto& gate : description.clock_gate) {
        if (gate.clock == pin)
            writer.attribute("clock_gate_clock_pin", "true");
        if (std::find(gate.enables.begin(), gate.enables.end(), pin) != gate.enables.end())
            writer.attribute("clock_gate_enable_pin", "true");
    }
    auto figures = results.pins.find(pin);
    if (figures == results.pins.end())
        throw CharError("CC-070", description.cell + ": input " + pin + " has no capacitance state");
    const PinFigures& pin_figures = figures->second;
    writer.attribute("capacitance", number((pin_figures.rise_capacitance + pin_figures.fall_capacitance) / 2));
    writer.attribute("rise_capacitance", number(pin_figures.rise_capacitance));
    writer.attribute("fall_capacitance", number(pin_figures.fall_capacitance));
    writer.attribute("max_transition", number(cell.max_transition));
    writer.quoted("related_power_pin", "VPWR");
    writer.quoted("related_ground_pin", "VGND");
    writer.open("internal_power ()");
    writer.table("rise_power", kInputPowerTemplate, pin_figures.rise_energy);
    writer.table("fall_power", kInputPowerTemplate, pin_figures.fall_energy);
    writer.close();

    // constraints whose constrained pin this is, rise and fall together
    std::map<std::string, std::vector<const ConstraintTable*>> groups;
    std::vector<std::string> order;
    for (const auto& constraint : results.constraints)
        if (constraint.pin == pin) {
            std::string key = constraint.related + " " + constraint.timing_type;
            if (!groups.count(key))
                order.push_back(key);
            groups[key].push_back(&constraint);
        }
    for (const auto& key : order) {
        const auto& tables = groups.at(key);
        writer.open("timing ()");
        writer.quoted("related_pin", tables.front()->related);
        writer.attribute("timing_type", tables.front()->timing_type);
        for (const auto* table : tables)
            writer.table(table->pin_edge == Edge::rise ? "rise_constraint" : "fall_constraint", kConstraintTemplate,
                         table->value);
        writer.close();
    }

    // high and low pulse widths of one pin share a timing group
    std::vector<const PulseTable*> pulses;
    for (const auto& pulse : results.pulses)
        if (pulse.pin == pin)
            pulses.push_back(&pulse);
    if (!pulses.empty()) {
        writer.open("timing ()");
        writer.quoted("related_pin", pin);
        writer.quoted("related_output_pin", pulses.front()->output);
        writer.attribute("timing_type", "min_pulse_width");
        for (Edge edge : {Edge::rise, Edge::fall})
            for (const auto* pulse : pulses)
                if (pulse->first_edge == edge)
                    writer.table(edge == Edge::rise ? "rise_constraint" : "fall_constraint", kPulseTemplate,
                                 pulse->value);
        writer.close();
    }
    writer.close();
}

void write_output(Writer& writer, const CellView& cell, const std::string& pin, const std::string& function)
{
    const CellResults& results = *cell.results;
    writer.open("pin (\"" + pin + "\")");
    writer.attribute("direction", "output");
    bool gated = false;
    for (const auto& gate : cell.description->clock_gate)
        gated = gated || gate.output == pin;
    if (gated) {
        writer.attribute("clock_gate_out_pin", "true");
        writer.quoted("state_function", function);
    } else {
        writer.quoted("function", function);
    }
    writer.attribute("max_capacitance", number(cell.max_capacitance));
    writer.quoted("related_power_pin", "VPWR");
    writer.quoted("related_ground_pin", "VGND");

    std::map<std::string, std::vector<const DelayTables*>> arcs;
    std::vector<std::string> order;
    std::map<std::string, std::vector<const DelayTables*>> powers;
    std::vector<std::string> power_order;
    for (const auto& delay : results.delays)
        if (delay.output == pin) {
            std::string key = delay.related + " " + delay.timing_type + " " + delay.timing_sense;
            if (!arcs.count(key))
                order.push_back(key);
            arcs[key].push_back(&delay);
            if (!powers.count(delay.related))
                power_order.push_back(delay.related);
            powers[delay.related].push_back(&delay);
        }

    for (const auto& related : power_order) {
        writer.open("internal_power ()");
        writer.quoted("related_pin", related);
        for (Edge edge : {Edge::rise, Edge::fall})
            for (const auto* delay : powers.at(related))
                if (delay->output_edge == edge) {
                    writer.table(edge == Edge::rise ? "rise_power" : "fall_power", kOutputPowerTemplate,
                                 delay->energy);
                    break;
                }
        writer.close();
    }

    for (const auto& key : order) {
        const auto& tables = arcs.at(key);
        writer.open("timing ()");
        writer.quoted("related_pin", tables.front()->related);
        writer.attribute("timing_sense", tables.front()->timing_sense);
        writer.attribute("timing_type", tables.front()->timing_type);
        for (Edge edge : {Edge::rise, Edge::fall})
            for (const auto* table : tables)
                if (table->output_edge == edge) {
                    writer.table(edge == Edge::rise ? "cell_rise" : "cell_fall", kDelayTemplate, table->delay);
                    writer.table(edge == Edge::rise ? "rise_transition" : "fall_transition", kDelayTemplate,
                                 table->slew);
                }
        writer.close();
    }
    writer.close();
}

}  // namespace

std::string statetable(const ClockGate& gate)
{
    const char* open = gate.negedge() ? "H" : "L";
    const char* shut = gate.negedge() ? "L" : "H";
    std::string table;
    auto add = [&](const std::string& row) { table += (table.empty() ? "" : ", ") + row; };
    for (std::size_t k = 0; k < gate.enables.size(); ++k) {
        std::string row = open;
        for (std::size_t j = 0; j < gate.enables.size(); ++j)
            row += j == k ? " L" : " -";
        add(row + " : - : L");
    }
    std::string enabled = open, held = shut;
    for (std::size_t j = 0; j < gate.enables.size(); ++j) {
        enabled += " H";
        held += " -";
    }
    add(enabled + " : - : H");
    add(held + " : - : N");
    return table;
}

std::string write_liberty(const std::string& library, const Corner& corner, const std::vector<CellView>& cells)
{
    if (cells.empty())
        throw CharError("CC-071", library + ": no cells to write");
    Writer writer;
    writer.line("/* " + library + ", written by cellchar from the extracted netlists */");
    // each table carries its own index values; the first cell's give the templates their sizes
    Grids header_grids;
    {
        const CellResults& first = *cells.front().results;
        header_grids.transition = first.delays.at(0).delay.index_1;
        header_grids.load = first.delays.at(0).delay.index_2;
        header_grids.related_transition = first.constraints.empty() ? std::vector<double>{0.01}
                                                                    : first.constraints[0].value.index_1;
        header_grids.constrained_transition = first.constraints.empty() ? std::vector<double>{0.01}
                                                                        : first.constraints[0].value.index_2;
        header_grids.pulse_transition = first.pulses.empty() ? std::vector<double>{0.01} : first.pulses[0].value.index_1;
        header_grids.power_transition = first.pins.begin()->second.rise_energy.index_1;
    }
    write_header(writer, library, corner, header_grids);

    for (const auto& cell : cells) {
        const Description& description = *cell.description;
        const CellResults& results = *cell.results;
        writer.open("cell (\"" + description.cell + "\")");
        writer.attribute("area", number(cell.area));
        double total = 0;
        for (const auto& leakage : results.leakages)
            total += leakage.power;
        writer.attribute("cell_leakage_power", number(total / results.leakages.size() * 1e9));
        for (const auto& leakage : results.leakages) {
            writer.open("leakage_power ()");
            writer.attribute("value", number(leakage.power * 1e9));
            writer.quoted("when", leakage.when);
            writer.close();
        }
        for (const auto& gate : description.clock_gate)
            writer.quoted("clock_gating_integrated_cell", gate.type);
        if (!description.latch.empty()) {
            writer.open("latch (\"" + description.latch[0] + "\", \"" + description.latch[1] + "\")");
            for (std::size_t k = 2; k + 1 < description.latch.size(); k += 2)
                writer.quoted(description.latch[k], description.latch[k + 1]);
            writer.close();
        }
        write_supplies(writer);
        for (const auto& port : description.ports) {
            if (is_supply(port))
                continue;
            bool output = false;
            for (const auto& [pin, function] : description.functions)
                if (pin == port) {
                    write_output(writer, cell, pin, function);
                    output = true;
                }
            if (!output)
                write_input(writer, cell, port);
        }

        // the enable latch of a clock gate
        for (const auto& gate : description.clock_gate) {
            writer.open("pin (\"" + gate.state + "\")");
            writer.attribute("direction", "internal");
            writer.quoted("internal_node", gate.state);
            writer.close();
            std::string inputs = gate.clock;
            for (const auto& enable : gate.enables)
                inputs += " " + enable;
            writer.open("statetable (\"" + inputs + "\", \"" + gate.state + "\")");
            writer.quoted("table", statetable(gate));
            writer.close();
        }
        writer.close();
    }
    writer.close();
    return writer.text();
}

Grids kit_grids(const liberty::Group& library, const std::string& kit_cell, const std::string& file)
{
    const liberty::Group* cell = library.group("cell", kit_cell);
    if (!cell)
        throw CharError("CC-072", file + ": no cell " + kit_cell);
    auto fail = [&](const std::string& what) { throw CharError("CC-072", file + ": " + kit_cell + ": " + what); };
    auto index = [&](const liberty::Group& table, const char* name) {
        const liberty::Attribute* attribute = table.attribute(name);
        if (!attribute || attribute->values.empty())
            fail(std::string("a table without ") + name);
        return liberty::numbers(attribute->values.at(0));
    };

    Grids grids;
    for (const liberty::Group* pin : cell->groups_of("pin")) {
        const liberty::Attribute* direction = pin->attribute("direction");
        bool output = direction && !direction->values.empty() && direction->values[0] == "output";
        for (const liberty::Group* timing : pin->groups_of("timing")) {
            const liberty::Attribute* type = timing->attribute("timing_type");
            std::string kind = type && !type->values.empty() ? type->values[0] : "combinational";
            if (output && grids.transition.empty())
                if (const liberty::Group* table = timing->group("cell_rise")) {
                    grids.transition = index(*table, "index_1");
                    grids.load = index(*table, "index_2");
                }
            if (grids.related_transition.empty() && kind.rfind("setup", 0) == 0)
                for (const char* name : {"rise_constraint", "fall_constraint"})
                    if (const liberty::Group* table = timing->group(name)) {
                        grids.related_transition = index(*table, "index_1");
                        grids.constrained_transition = index(*table, "index_2");
                        break;
                    }
            if (grids.pulse_transition.empty() && kind == "min_pulse_width")
                for (const char* name : {"rise_constraint", "fall_constraint"})
                    if (const liberty::Group* table = timing->group(name)) {
                        grids.pulse_transition = index(*table, "index_1");
                        break;
                    }
        }
        if (!output && grids.power_transition.empty())
            if (const liberty::Group* power = pin->group("internal_power"))
                for (const char* name : {"rise_power", "fall_power"})
                    if (const liberty::Group* table = power->group(name)) {
                        grids.power_transition = index(*table, "index_1");
                        break;
                    }
    }
    if (grids.transition.empty())
        fail("no delay table on an output");
    if (grids.related_transition.empty())
        fail("no setup table");
    if (grids.pulse_transition.empty())
        fail("no min_pulse_width table");
    if (grids.power_transition.empty())
        fail("no input internal_power table");
    return grids;
}

double lef_area(const std::string& path, const std::string& cell)
{
    std::ifstream file(path);
    if (!file)
        throw CharError("CC-073", cell + ": cannot read the LEF " + path);

    // the cell's own MACRO, so that a library LEF of many cells serves as well as a cell's own
    std::string word;
    bool inside = false;
    while (file >> word) {
        if (word == "MACRO") {
            std::string name;
            file >> name;
            inside = name == cell;
        } else if (inside && word == "SIZE") {
            std::string width_text, by, height_text, end;
            double width = 0;
            double height = 0;
            if (!(file >> width_text >> by >> height_text >> end) || by != "BY" || end != ";"
                || !parse_number(width_text, width) || !parse_number(height_text, height) || width <= 0 || height <= 0)
                throw CharError("CC-073", cell + ": " + path + ": garbled SIZE line");
            return width * height;
        }
    }
    throw CharError("CC-073", cell + ": " + path + ": no SIZE line in a MACRO " + cell);
}

}  // namespace cellchar
