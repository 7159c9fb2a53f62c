#pragma once

#include <cctype>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <string>
#include <vector>

namespace cellchar {

// ngspice keeps node and source names in lower case
inline std::string lower(std::string text)
{
    for (char& c : text)
        c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

inline std::vector<std::string> split_words(const std::string& line)
{
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;)
        words.push_back(word);
    return words;
}

// the whole text must be one finite number, as ngspice prints it
inline bool parse_number(const std::string& text, double& value)
{
    char* end = nullptr;
    value = std::strtod(text.c_str(), &end);
    return !text.empty() && end == text.c_str() + text.size() && std::isfinite(value);
}

// A failed gmin stepping is followed by source stepping, so only the later failure counts. ngspice 45 then
// tries a transient operating point, which is not accepted either, because it can leave a floating node
// wherever its capacitors put it.
inline bool is_ngspice_failure(const std::string& line)
{
    for (const char* mark : {"Error", "error:", "failed!", "source stepping failed", "iteration limit",
                             "Timestep too small", "aborted", "Fatal", "fatal"})
        if (line.find(mark) != std::string::npos)
            return true;
    return false;
}

inline bool is_ngspice_warning(const std::string& line)
{
    return lower(line).find("warning") != std::string::npos;
}

}  // namespace cellchar
