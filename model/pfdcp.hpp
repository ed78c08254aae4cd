// ------------------------------------------------------------------------------
// pfdcp.hpp : detector state machine and charge pump
// ------------------------------------------------------------------------------
#pragma once

#include "params.hpp"

namespace vt {

class Pfdcp {
public:
    explicit Pfdcp(const PumpParams& params) : p_(params) {}

    // Input edges; an edge that arrives while both outputs are on is lost
    void ref_edge(double time, bool cal);
    void fb_edge(double time, bool cal);

    // Both outputs drop when the reset fires
    double reset_time() const { return reset_at_; }
    void   reset();

    double current(int icp, int trim, bool enabled, double cpout) const;
    double up_current(int icp, int trim, double cpout) const;
    double dn_current(int icp, double cpout) const;

    bool up() const { return up_; }
    bool dn() const { return dn_; }
    bool early() const { return early_; }
    int  missed() const { return missed_; }

private:
    // The overlap's length and fixed charge follow cal at the second edge
    void   overlap(double time, bool cal);
    // early turns over only beyond the arbiter's measured leads, signed with
    // ref ahead positive, and keeps its last decision between them
    void   arbitrate(double ref_lead);
    double scale(const std::vector<double>& values, double cpout) const;

    PumpParams p_;
    bool   up_       = false;
    bool   dn_       = false;
    bool   early_    = false;
    double first_at_ = 0;
    double reset_at_ = -1;
    double fixed_    = 0;
    int    missed_   = 0;
};

}  // namespace vt
