#include "wave.hpp"

#include <cmath>
#include <fstream>
#include <sstream>

namespace vesband {

const std::vector<double>& Wave::column(const std::string& name) const
{
    for (size_t i = 0; i < names.size(); ++i)
        if (names[i] == name)
            return columns[i];
    throw MeasureError("no column '" + name + "'");
}

Wave parse_wave(const std::string& text, const std::string& origin)
{
    std::istringstream lines(text);
    std::string line;
    Wave wave;
    size_t number = 0;

    while (std::getline(lines, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word)
            words.push_back(word);
        if (words.empty())
            continue;

        if (wave.names.empty()) {
            wave.names = words;
            wave.columns.assign(words.size(), {});
            continue;
        }
        if (words.size() != wave.names.size())
            throw MeasureError(origin + ":" + std::to_string(number) + ": expected " +
                               std::to_string(wave.names.size()) + " fields, found " +
                               std::to_string(words.size()));
        for (size_t i = 0; i < words.size(); ++i) {
            size_t used = 0;
            double value = 0;
            try {
                value = std::stod(words[i], &used);
            } catch (const std::exception&) {
                used = 0;
            }
            if (used != words[i].size() || !std::isfinite(value))
                throw MeasureError(origin + ":" + std::to_string(number) + ": not a number: " + words[i]);
            wave.columns[i].push_back(value);
        }
    }

    if (wave.names.empty() || wave.columns[0].size() < 2)
        throw MeasureError(origin + ": no data");
    const auto& scale = wave.scale();
    for (size_t i = 1; i < scale.size(); ++i)
        if (!(scale[i] >= scale[i - 1]))
            throw MeasureError(origin + ": scale is not ascending at row " + std::to_string(i + 1));
    return wave;
}

Wave read_wave(const std::string& path)
{
    std::ifstream file(path);
    if (!file)
        throw MeasureError("cannot read " + path);
    std::stringstream text;
    text << file.rdbuf();
    return parse_wave(text.str(), path);
}

}
