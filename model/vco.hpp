// ------------------------------------------------------------------------------
// vco.hpp : band table of the ring oscillator
// ------------------------------------------------------------------------------
#pragma once

#include "params.hpp"

namespace vt {

class Vco {
public:
    explicit Vco(const VcoParams& params) : p_(params) {}

    // Output frequency, linear between grid points and beyond the ends
    double frequency(int band, double vctrl) const;

    // Local gain at vctrl, Hz/V
    double gain(int band, double vctrl) const;

    const VcoParams& params() const { return p_; }

private:
    size_t segment(double vctrl) const;

    VcoParams p_;
};

}  // namespace vt
