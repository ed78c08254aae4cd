// ------------------------------------------------------------------------------
// vt_ctrl_absent.cpp : build without rtl/vt_ctrl.sv
// ------------------------------------------------------------------------------
#include <stdexcept>

#include "loop.hpp"

namespace vt {

std::unique_ptr<Controller> make_vt_ctrl() {
    throw std::runtime_error("this build has no rtl/vt_ctrl.sv");
}

bool have_vt_ctrl() { return false; }

}  // namespace vt
