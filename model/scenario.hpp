// ------------------------------------------------------------------------------
// scenario.hpp : runs of the loop model behind the bench figures
// ------------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <string>
#include <vector>

#include "loop.hpp"

namespace vt {

// Codes given by hand, no logic
struct FixedSetup {
    int      band = 8, icp = 2, trim = 8, nint = 8;
    uint32_t frac = 0;
    double   vstart = 0.9;
    bool     modulate = true;
};

struct FixedResult {
    int    cycles = 0;
    int    missed = 0;
    double final_error = 0;
};

FixedResult run_fixed(const Params& params, const FixedSetup& setup, double time,
                      const std::string& csv);

// Phase error at each fb edge from the compared one on, fb lagging by
// start_error there. moduli, when given, holds p at every div_out edge of the
// transistor run from two edges before the compared one.
std::vector<double> run_agreement(const Params& params, const FixedSetup& setup,
                                  double start_error, int cycles, const std::string& moduli);

// Runs with the Verilated logic
struct Result {
    std::vector<std::pair<std::string, double>> figures;
    std::vector<std::string>                    notes;
};

Result run_cold_start(const Params& params, int nint, uint32_t frac, double limit);
Result run_retargets(const Params& params, int nint, uint32_t frac,
                     const std::vector<double>& targets, const std::vector<double>& gaps,
                     double observe, double limit);
Result run_record(const Params& params, int nint, uint32_t frac, double limit, double time,
                  const std::string& csv);
void   print(const Result& result);

// Retarget figures
constexpr int    kSettleWindow    = 32;      // ref periods in the mean frequency
constexpr double kSettleTolerance = 1e-3;

// Time from last_write until the mean frequency over kSettleWindow ref periods,
// taken from the VCO phase at each ref edge, stays within kSettleTolerance of
// target. A record that ends before showing a whole window of settled periods
// returns failing.
double settle_time(const std::vector<double>& ref, const std::vector<double>& phase,
                   double period, double target, double last_write, double failing);

// Shortest output half-period against that of the highest target, percent
double pulse_percent(double highest, double peak);

// Register map
constexpr uint8_t kCtrl   = 0x00;
constexpr uint8_t kRatio  = 0x04;
constexpr uint8_t kStatus = 0x08;
constexpr uint8_t kCodes  = 0x0C;
constexpr uint8_t kCounts = 0x10;

uint32_t ratio_word(int nint, uint32_t frac);
uint32_t ratio_word(double ratio);

// Lock of a loop with logic: runs from the enable write until LOCKED or the
// limit. Returns the time from the write, or a negative value at the limit.
double start_and_lock(Loop& loop, int nint, uint32_t frac, double limit);

}  // namespace vt
