#pragma once

#include <functional>
#include <string>
#include <vector>

#include "job.hpp"

namespace cellchar {

struct Outcome {
    bool ok = false;
    std::string message;  // names the job's folder when it failed
    CellResults results;
    double seconds = 0;
};

struct NgspiceRun {
    int status = 0;   // as std::system returns it
    std::string log;  // what ngspice printed to DECK.log
};

// writes DECK.sp into the folder, with the kit's settings file copied as .spiceinit unless spinit is empty,
// and runs ngspice there; a missing log fails naming the folder, whatever the status
NgspiceRun start_ngspice(const std::string& text, const std::string& folder, const std::string& deck,
                         const std::string& spinit, const std::string& ngspice = "ngspice");

// the same, where a non-zero exit also fails naming the folder; returns the log
std::string run_ngspice(const std::string& text, const std::string& folder, const std::string& deck,
                        const std::string& spinit, const std::string& ngspice = "ngspice");

// runs the job's deck in its folder and reads its results
Outcome run_job(const Job& job, const std::string& ngspice = "ngspice");

// any tasks on a pool of workers, in their order as workers come free
void run_tasks(const std::vector<std::function<void()>>& tasks, int workers);

// writes through a temporary file, so that a failed run never leaves a partial view
void write_file(const std::string& path, const std::string& text);

}  // namespace cellchar
