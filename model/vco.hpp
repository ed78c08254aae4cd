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

    // Frequency scale 1 + e(since_en) of the fixed bias's settling: e is held at
    // its first point from en on, linear between points, and 0 beyond the last
    // point or before en
    double settle_scale(double since_en) const;

    // Slope of that scale, 1/s
    double settle_slope(double since_en) const;

    // First curve point later than since_en, or a negative value when none is
    double next_settle_point(double since_en) const;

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
