#include <exception>
#include <iostream>
#include <string>
#include <utility>
#include <vector>

#include "pexcheck.hpp"

namespace {

const char* kUsage =
    "usage:\n"
    "  pexcheck check FILE...\n"
    "  pexcheck merge --on ON --off OFF --out MERGED [--summary FILE]\n";

int usage(const std::string& what)
{
    std::cerr << "pexcheck: " << cellchar::pex_id::usage << ": " << what << "\n" << kUsage;
    return 2;
}

void print(const std::vector<cellchar::PexFault>& faults)
{
    for (const cellchar::PexFault& fault : faults)
        std::cerr << fault.text() << "\n";
}

int check(const std::vector<std::string>& files)
{
    if (files.empty())
        return usage("check needs at least one netlist");

    int status = 0;
    for (const std::string& file : files) {
        const cellchar::PexReport report = cellchar::check_pex(file);
        if (report.ok()) {
            std::cout << report.line() << "\n";
        } else {
            print(report.faults);
            status = 1;
        }
    }
    return status;
}

int merge(const std::vector<std::string>& args)
{
    std::string on;
    std::string off;
    std::string out;
    std::string summary;

    for (std::size_t k = 0; k < args.size(); ++k) {
        const std::string& option = args[k];
        std::string* target = nullptr;
        if (option == "--on")
            target = &on;
        else if (option == "--off")
            target = &off;
        else if (option == "--out")
            target = &out;
        else if (option == "--summary")
            target = &summary;
        else
            return usage("unknown argument '" + option + "'");

        if (k + 1 >= args.size() || args[k + 1].empty())
            return usage(option + " needs a file");
        if (!target->empty())
            return usage(option + " given twice");
        *target = args[++k];
    }
    if (on.empty() || off.empty() || out.empty())
        return usage("merge needs --on, --off and --out");

    const cellchar::PexMerge result = cellchar::merge_pex(on, off, out);
    if (!result.ok()) {
        print(result.faults);
        return 1;
    }

    std::vector<std::pair<std::string, std::string>> files = {{out, result.text}};
    if (!summary.empty())
        files.emplace_back(summary, result.summary());
    const std::vector<cellchar::PexFault> faults = cellchar::write_all(files);
    if (!faults.empty()) {
        print(faults);
        return 1;
    }

    std::cout << result.merged.line() << "\n"
              << on << ": " << result.zeroed_devices << " of " << result.merged.devices
              << " devices had a zero, missing or suffixed AD, AS, PD or PS\n";
    return 0;
}

}  // namespace

int main(int argc, char** argv)
{
    try {
        if (argc < 2)
            return usage("no command");
        const std::string command = argv[1];
        const std::vector<std::string> args(argv + 2, argv + argc);
        if (command == "check")
            return check(args);
        if (command == "merge")
            return merge(args);
        return usage("unknown command '" + command + "'");
    } catch (const std::exception& error) {
        std::cerr << "pexcheck: " << cellchar::pex_id::internal << ": " << error.what() << "\n";
        return 1;
    }
}
