// ------------------------------------------------------------------------------
// vco.hpp : band table of the ring oscillator
// ------------------------------------------------------------------------------
#pragma once

#include <vector>

#include "params.hpp"

namespace vt {

class Vco {
public:
    explicit Vco(const VcoParams& params);

    // Output frequency on the monotone cubic through the band's points, linear
    // beyond the ends with the end slope
    double frequency(int band, double vctrl) const;

    // Local gain at vctrl, Hz/V
    double gain(int band, double vctrl) const;

    // Tuning-path pole, Hz; 0 when the table carries none
    double pole() const { return p_.pole; }

    const VcoParams& params() const { return p_; }

private:
    size_t segment(double vctrl) const;

    VcoParams p_;
    std::vector<std::vector<double>> slopes_;  // [band][grid], Hz/V at each point
};

// Point slopes of a monotone cubic through (x, y) after Fritsch and Carlson,
// with the slope at index fixed (fixed < 0 for none). The fixed slope is cut
// only where no monotone cubic can hold it, so a caller can compare.
std::vector<double> monotone_slopes(const std::vector<double>& x, const std::vector<double>& y,
                                    int fixed, double slope);

}  // namespace vt
