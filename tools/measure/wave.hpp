#pragma once

#include <stdexcept>
#include <string>
#include <vector>

namespace vesband {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// a table written by ngspice's wrdata with wr_singlescale and wr_vecnames
struct Wave {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& scale() const { return columns.at(0); }
    const std::vector<double>& column(const std::string& name) const;
};

Wave read_wave(const std::string& path);
Wave parse_wave(const std::string& text, const std::string& origin);

}
