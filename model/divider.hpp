// ------------------------------------------------------------------------------
// divider.hpp : divider pipeline and the MASH 1-1-1 copy
// ------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <deque>
#include <vector>

#include "params.hpp"

namespace vt {

// div_out edges between the unpipelined modulator and p of rtl/mash111.sv
constexpr int kMashLatency = 4;

// Odd start of the first accumulator, as in rtl/mash111.sv
constexpr uint32_t kMashSeed = 1;

// Bit-exact copy of the unpipelined rtl/mash111.sv from the enabled state on
class Mash111 {
public:
    void clear();
    int  step(int nint, uint32_t frac);   // next p, clamped to 5..20

private:
    uint32_t acc1_ = kMashSeed, acc2_ = 0, acc3_ = 0;
    int      c2_d1_ = 0, c3_d1_ = 0, c3_d2_ = 0;
};

// A word loaded at div_out edge k sets the cycle from edge k+2 to edge k+3.
class Divider {
public:
    explicit Divider(const DividerParams& params) : p_(params) {}

    void   reset(int word);
    void   prime(int length, const std::vector<int>& queued);
    int    start_cycle();                 // length of the cycle that starts now
    void   load(int word);                // word on p at a div_out edge
    int    length() const { return length_; }
    double delay(int modulus) const;

private:
    DividerParams   p_;
    std::deque<int> pipeline_;
    int             length_ = 8;
};

}  // namespace vt
