#pragma once

#include <sstream>
#include <string>
#include <vector>

namespace netlist {

// the blank-separated words of a line of the project's own text files, less any '#' comment
inline std::vector<std::string> words_of(std::string line) {
    auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream stream(line);
    std::vector<std::string> words;
    for (std::string word; stream >> word;) words.push_back(word);
    return words;
}

}  // namespace netlist
