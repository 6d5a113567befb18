#pragma once

#include <vector>

namespace ecmis {

struct GroupRun {
    double x = 0, y = 0;       // nm, group 1 and group 2 moves
    double residual = 0;       // ps, direct change less the sum of the moved devices' own responses
};

// what the groups moving together add beyond their devices' own responses: A x^2 + B y^2 + C x y, with A and B
// taken from the side of their move's sign
struct Interaction {
    double a_longer = 0, a_shorter = 0, b_longer = 0, b_shorter = 0, c = 0;    // ps/nm^2
    double value(double x, double y) const;                                    // ps
};

// least squares over the runs; runs that leave a coefficient undetermined (rank below five), or a value
// that is not finite, are an Error
Interaction fit_interaction(const std::vector<GroupRun>& runs, double& rms);    // rms of the fit's residual, ps

}
