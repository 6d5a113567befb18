#pragma once

#include "skew_model.hpp"

namespace ecmis::testing {

// a scale of 1 ps a unit, so that the relative skew is the skew in ps
inline SkewScale unit_scale(const std::vector<double>& loads)
{
    return {{loads.front(), loads.back()}, {1, 1}, {1, 1}};
}

// a made-up pair table whose nominal tables lie on the fit's own axes
inline SkewTable on_fit_axes(const Pair& pair, const ArcFit& fit, const std::vector<AxisEnd>& ends)
{
    return {pair, fit, ends, fit.slews, fit.loads, fit.delay.nominal, fit.transition.nominal, unit_scale(fit.loads)};
}

// the same for a table built field by field
inline void nominal_on_fit_axes(SkewTable& table)
{
    table.skews = table.fit.slews;
    table.loads = table.fit.loads;
    table.delay = table.fit.delay.nominal;
    table.transition = table.fit.transition.nominal;
    table.scale = unit_scale(table.fit.loads);
}

}
