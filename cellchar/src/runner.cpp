#include "runner.hpp"

#include <atomic>
#include <chrono>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>
#include <thread>

#include "error.hpp"

namespace cellchar {

namespace fs = std::filesystem;

void write_file(const std::string& path, const std::string& text)
{
    fs::path target(path);
    if (target.has_parent_path())
        fs::create_directories(target.parent_path());
    fs::path temporary = target;
    temporary += ".partial";
    {
        std::ofstream file(temporary, std::ios::binary);
        file << text;
        if (!file.flush())
            throw CharError("CC-080", "cannot write " + temporary.string());
    }
    fs::rename(temporary, target);
}

NgspiceRun start_ngspice(const std::string& text, const std::string& folder, const std::string& deck,
                         const std::string& spinit, const std::string& ngspice)
{
    fs::create_directories(folder);
    fs::path log_path = fs::path(folder) / (deck + ".log");
    fs::remove(log_path);

    // the kit's models expect its own settings (ngbehavior=hsa), which ngspice reads only from a file
    fs::path settings = fs::path(folder) / ".spiceinit";
    fs::remove(settings);
    if (!spinit.empty()) {
        if (!fs::exists(spinit))
            throw CharError("CC-082", folder + ": no ngspice settings at " + spinit);
        fs::copy_file(spinit, settings);
    }
    write_file((fs::path(folder) / (deck + ".sp")).string(), text);

    std::string command = "cd '" + folder + "' && " + ngspice + " -b " + deck + ".sp > " + deck + ".log 2>&1";
    NgspiceRun run;
    run.status = std::system(command.c_str());

    std::ifstream file(log_path);
    if (!file)
        throw CharError("CC-081", folder + ": ngspice left no " + deck + ".log (status " + std::to_string(run.status)
                                      + ")");
    std::stringstream log;
    log << file.rdbuf();
    run.log = log.str();
    return run;
}

std::string run_ngspice(const std::string& text, const std::string& folder, const std::string& deck,
                        const std::string& spinit, const std::string& ngspice)
{
    NgspiceRun run = start_ngspice(text, folder, deck, spinit, ngspice);
    if (run.status != 0) {
        std::string tail = run.log.size() > 600 ? run.log.substr(run.log.size() - 600) : run.log;
        throw CharError("CC-081", folder + ": ngspice exited with status " + std::to_string(run.status)
                                      + ", its log ends:\n" + tail);
    }
    return run.log;
}

Outcome run_job(const Job& job, const std::string& ngspice)
{
    Outcome outcome;
    auto start = std::chrono::steady_clock::now();
    try {
        std::string log = run_ngspice(write_deck(job), job.folder, "deck", job.spinit, ngspice);
        outcome.results = parse_results(job, log);
        outcome.ok = true;
    } catch (const std::exception& error) {
        outcome.message = error.what();
        if (outcome.message.find(job.folder) == std::string::npos)
            outcome.message = job.folder + ": " + outcome.message;
    }
    outcome.seconds = std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count();
    return outcome;
}

void run_tasks(const std::vector<std::function<void()>>& tasks, int workers)
{
    std::atomic<std::size_t> next{0};
    auto work = [&] {
        for (std::size_t index = next++; index < tasks.size(); index = next++)
            tasks[index]();
    };
    std::vector<std::thread> pool;
    for (int worker = 0; worker < std::max(1, workers); ++worker)
        pool.emplace_back(work);
    for (auto& thread : pool)
        thread.join();
}

}  // namespace cellchar
