// ------------------------------------------------------------------------------
// filter.hpp : third-order passive loop filter
// ------------------------------------------------------------------------------
#pragma once

#include "linalg.hpp"
#include "params.hpp"

namespace vt {

// State order in the loop's augmented vector. kTune is the oscillator's own
// tuning node behind its pole; it comes last so that kOne keeps its place.
enum State { kCpout = 0, kZero = 1, kVctrl = 2, kPhase = 3, kOne = 4, kTune = 5 };

class Filter {
public:
    explicit Filter(const FilterParams& params) : p_(params) {}

    // Rows kCpout..kVctrl of dx/dt = A x, with the pump current and the preset
    // source carried on the constant state kOne.
    void rows(Matrix& a, double current, bool preset, double level) const;

    void set(double cpout, double zero, double vctrl) {
        v_[0] = cpout; v_[1] = zero; v_[2] = vctrl;
    }
    void load(const Vector& x) { v_[0] = x[kCpout]; v_[1] = x[kZero]; v_[2] = x[kVctrl]; }

    double cpout() const { return v_[0]; }
    double zero() const { return v_[1]; }
    double vctrl() const { return v_[2]; }
    double preset_level(int select) const;

    const FilterParams& params() const { return p_; }

private:
    FilterParams p_;
    double       v_[3] = {0, 0, 0};
};

}  // namespace vt
