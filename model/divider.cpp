// ------------------------------------------------------------------------------
// divider.cpp : divider pipeline and the MASH 1-1-1 copy
// ------------------------------------------------------------------------------
#include "divider.hpp"

#include <algorithm>

namespace vt {

namespace {
constexpr uint32_t kMask = (1u << 20) - 1;
}

void Mash111::clear() {
    acc1_ = kMashSeed;
    acc2_ = acc3_ = 0;
    c2_d1_ = c3_d1_ = c3_d2_ = 0;
}

int Mash111::step(int nint, uint32_t frac) {
    uint32_t sum1 = acc1_ + (frac & kMask);
    int c1 = static_cast<int>(sum1 >> 20);
    uint32_t next1 = sum1 & kMask;
    uint32_t sum2 = acc2_ + next1;
    int c2 = static_cast<int>(sum2 >> 20);
    uint32_t next2 = sum2 & kMask;
    uint32_t sum3 = acc3_ + next2;
    int c3 = static_cast<int>(sum3 >> 20);

    int y = c1 + c2 - c2_d1_ + c3 - 2 * c3_d1_ + c3_d2_;

    acc1_ = next1;
    acc2_ = next2;
    acc3_ = sum3 & kMask;
    c2_d1_ = c2;
    c3_d2_ = c3_d1_;
    c3_d1_ = c3;
    return std::clamp(nint + y, 5, 20);
}

// Words outside 5..20 are taken at the nearer end of the range, which also
// keeps a word of 0 during reset from ending cycles at no phase.
void Divider::reset(int word) {
    word = std::clamp(word, 5, 20);
    pipeline_.assign(2, word);
    length_ = word;
}

// The cycle that starts at edge j uses the word loaded at edge j-2. The word
// of edge j-1 is still queued here, because edge j's word arrives only after
// the divider delay.
int Divider::start_cycle() {
    if (!pipeline_.empty()) {
        length_ = pipeline_.front();
        pipeline_.pop_front();
    }
    return length_;
}

void Divider::prime(int length, const std::vector<int>& queued) {
    length_ = std::clamp(length, 5, 20);
    pipeline_.clear();
    for (int word : queued) pipeline_.push_back(std::clamp(word, 5, 20));
}

void Divider::load(int word) {
    pipeline_.push_back(std::clamp(word, 5, 20));
}

double Divider::delay(int modulus) const {
    return p_.delay[static_cast<size_t>(std::clamp(modulus, 5, 20) - 5)];
}

}  // namespace vt
