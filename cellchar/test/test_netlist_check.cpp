#include <catch2/catch_test_macros.hpp>
#include <catch2/matchers/catch_matchers_string.hpp>

#include <cstdlib>
#include <string>
#include <vector>

#include "description.hpp"
#include "error.hpp"
#include "netlist/spice.hpp"
#include "netlist_check.hpp"
#include "support.hpp"

using Catch::Matchers::ContainsSubstring;
using cellchar::CharError;

namespace {

const std::string kCell = "ifk_ll__dlrtp_1";
const std::string kCases = CELLCHAR_CASES "/netlist";
const std::string kDescription = PROJECT_ROOT "/cells/ifk_ll__dlrtp_1/ifk_ll__dlrtp_1.char";
const std::string kExtracted = PROJECT_ROOT "/tests/fixtures/cellchar/ifk_ll__dlrtp_1.spice";

std::string models_file()
{
    const char* root = std::getenv("PDK_ROOT");
    return std::string(root && *root ? root : "/opt/pdk") + "/sky130A/libs.tech/combined/sky130.lib.spice";
}

// the kit's typical section, read once for every test case
const std::vector<netlist::Library>& kit_models()
{
    static const std::vector<netlist::Library> models = cellchar::read_models(models_file(), {"tt"});
    return models;
}

cellchar::LoadedCell load(const std::string& netlist)
{
    return cellchar::load_cell(kDescription, kCases + "/" + netlist, kCell, kit_models());
}

CharError refusal(const std::string& netlist)
{
    return call_error([&] { load(netlist); });
}

std::string at(const std::string& netlist, int line)
{
    return kCases + "/" + netlist + ":" + std::to_string(line) + ":";
}

// a small inverter, for the rules that the latch's edits do not reach
const char* kInverterDescription = "kit sky130_fd_sc_hd__inv_1\n"
                                   "function Y !A\n"
                                   "leakage !A : A=0 | Y=1\n";

void check_inverter(const std::string& body)
{
    const netlist::Netlist netlist = netlist::read_string(body, "inv.spice");
    const cellchar::Description description = cellchar::parse_description(kInverterDescription, "inv", "inv.char");
    cellchar::check_netlist(netlist.subckts.at(0), "inv.spice", description, kit_models());
}

const char* kInverterPorts = ".subckt inv A Y VGND VNB VPB VPWR\n";
const char* kPullUp = "X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n";
const char* kPullDown = "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n";

}  // namespace

TEST_CASE("the extracted latch and its harmless edits are accepted", "[netlist_check]")
{
    const cellchar::LoadedCell extracted = cellchar::load_cell(kDescription, kExtracted, kCell, kit_models());
    CHECK(extracted.description.inputs == std::vector<std::string>{"D", "GATE", "RESET_B"});
    for (const std::string netlist : {"capacitor_removed.spice", "net_renamed.spice", "nf_added.spice"}) {
        CAPTURE(netlist);
        const cellchar::LoadedCell loaded = load(netlist);
        CHECK(loaded.description.inputs == std::vector<std::string>{"D", "GATE", "RESET_B"});
        CHECK_THAT(loaded.netlist, ContainsSubstring(netlist));
    }
}

TEST_CASE("a deleted area is refused", "[netlist_check]")
{
    const CharError error = refusal("as_deleted.spice");
    CHECK(error.id() == "CC-144");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("as_deleted.spice", 8))
                                 && ContainsSubstring("device X5 gives no as") && ContainsSubstring("as = 0"));
}

TEST_CASE("a zero drain area is refused", "[netlist_check]")
{
    const CharError error = refusal("ad_zero.spice");
    CHECK(error.id() == "CC-144");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("ad_zero.spice", 6))
                                 && ContainsSubstring("device X3 gives ad=0"));
}

TEST_CASE("a negative perimeter is refused", "[netlist_check]")
{
    const CharError error = refusal("ps_negative.spice");
    CHECK(error.id() == "CC-144");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("ps_negative.spice", 11))
                                 && ContainsSubstring("device X8 gives ps=-1"));
}

TEST_CASE("a parameter that the kit's model does not take is refused", "[netlist_check]")
{
    const CharError error = refusal("w_renamed.spice");
    CHECK(error.id() == "CC-143");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("w_renamed.spice", 7))
                                 && ContainsSubstring("device X4 sets wx")
                                 && ContainsSubstring("sky130_fd_pr__pfet_01v8_hvt (")
                                 && ContainsSubstring("models_fet.spice:") && ContainsSubstring("section tt"));
}

TEST_CASE("a body on a net that is no port is refused", "[netlist_check]")
{
    const CharError error = refusal("bulk_off_port.spice");
    CHECK(error.id() == "CC-145");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("bulk_off_port.spice", 12))
                                 && ContainsSubstring("device X9") && ContainsSubstring("VN:B"));
}

TEST_CASE("an internal net left with one terminal is refused", "[netlist_check]")
{
    const CharError error = refusal("device_deleted.spice");
    CHECK(error.id() == "CC-146");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("device_deleted.spice", 3))
                                 && ContainsSubstring("internal net b1 has one terminal, the source of X0"));
}

TEST_CASE("a line that the netlist library refuses carries a CC number and the cell", "[netlist_check]")
{
    const CharError error = refusal("line_garbled.spice");
    CHECK(error.id() == "CC-140");
    CHECK_THAT(error.what(), ContainsSubstring("CC-140 " + kCell + ": ") && ContainsSubstring(at("line_garbled.spice", 10))
                                 && ContainsSubstring("NET-014") && ContainsSubstring("'pd'"));
}

TEST_CASE("a renamed port is refused at the .subckt line", "[netlist_check]")
{
    const CharError error = refusal("port_renamed.spice");
    CHECK(error.id() == "CC-141");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("port_renamed.spice", 2))
                                 && ContainsSubstring("port RESET of .subckt ifk_ll__dlrtp_1 named nowhere in " + kDescription)
                                 && ContainsSubstring("pin RESET_B of the description missing from the ports"));
}

TEST_CASE("a model that the kit does not define is refused", "[netlist_check]")
{
    const CharError error = refusal("model_unknown.spice");
    CHECK(error.id() == "CC-142");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("model_unknown.spice", 3))
                                 && ContainsSubstring("device X0 calls sky130_fd_pr__nfet_01v9")
                                 && ContainsSubstring("section tt"));
}

TEST_CASE("a gate that nothing drives is refused", "[netlist_check]")
{
    const CharError error = refusal("gate_undriven.spice");
    CHECK(error.id() == "CC-147");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(at("gate_undriven.spice", 15))
                                 && ContainsSubstring("internal net gx is on the gate of X12 only"));
}

TEST_CASE("a storage node of the description that the netlist lacks is refused", "[netlist_check]")
{
    const CharError error = refusal("storage_node_renamed.spice");
    CHECK(error.id() == "CC-148");
    CHECK_THAT(error.what(), ContainsSubstring(kCell) && ContainsSubstring(kDescription + ":")
                                 && ContainsSubstring("node M is no net of")
                                 && ContainsSubstring("storage_node_renamed.spice"));
}

TEST_CASE("a model section that cannot be read is refused", "[netlist_check]")
{
    const std::string library = PROJECT_ROOT "/tests/cases/netlist/library/models.lib.spice";
    const CharError error = call_error([&] { cellchar::read_models(library, {"fast"}); });
    CHECK(error.id() == "CC-149");
    CHECK_THAT(error.what(), ContainsSubstring("section fast") && ContainsSubstring("NET-022"));
}

TEST_CASE("the models are those of the library section, not a list in the code", "[netlist_check]")
{
    const std::string library = PROJECT_ROOT "/tests/cases/netlist/library/models.lib.spice";
    const std::vector<netlist::Library> models = cellchar::read_models(library, {"typical", "TYPICAL"});
    CHECK(models.size() == 1);
    const CharError error =
        call_error([&] { cellchar::load_cell(kDescription, kExtracted, kCell, models); });
    CHECK(error.id() == "CC-142");
    CHECK_THAT(error.what(), ContainsSubstring("calls sky130_fd_pr__nfet_01v8, which section typical of " + library));
}

TEST_CASE("the inverter's own netlist is accepted", "[netlist_check]")
{
    check_inverter(std::string(kInverterPorts) + kPullUp + kPullDown + "C1 Y VGND 1f\n.ends\n");
}

TEST_CASE("other netlist faults are refused with their IDs", "[netlist_check]")
{
    const std::string ports = kInverterPorts;
    const std::vector<std::pair<std::string, std::string>> cases = {
        {".subckt inv A Y VGND VNB VPB VPWR A\n" + std::string(kPullUp) + kPullDown, "CC-141"},
        {".subckt inv A Y VGND VNB VPWR\n" + std::string(kPullUp) + kPullDown, "CC-141"},
        {ports + kPullUp + kPullDown + "R1 Y A 1k\n", "CC-142"},
        {ports + kPullUp + "X2 Y A VGND sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n", "CC-142"},
        {ports + kPullUp + "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as={a} ps=1 w=0.42 l=0.15\n", "CC-144"},
        {ports + kPullUp + "X2 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 l=0.15\n", "CC-144"},
        {ports + kPullUp + "X2 Y A VGND A sky130_fd_pr__nfet_01v8 ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15\n", "CC-145"},
        {ports + kPullUp + kPullDown + "C1 Y VGND -1f\n", "CC-144"},
        {ports + kPullUp + kPullDown + "C1 Y VGND {cload}\n", "CC-144"},
        {ports + kPullUp + kPullDown + "C1 Y floating 1f\n", "CC-146"},
    };
    for (const auto& [text, id] : cases) {
        CAPTURE(text);
        CHECK(call_error([&] { check_inverter(text + ".ends\n"); }).id() == id);
    }
}
