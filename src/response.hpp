#pragma once

#include <vector>

namespace ecmis {

// one device's change against its own length move at one table point; each side of the drawn length is its
// own monotone cubic (PCHIP) through the origin and that side's runs, or a straight line with a single run
class Response {
public:
    // moves in nm (non-zero, each side at least one), changes in ps, in any order; a zero, repeated or
    // non-finite move or change, or a side without a run, is an Error
    Response(const std::vector<double>& moves, const std::vector<double>& changes);
    double at(double move) const;               // ps; a move off the runs' span is an Error
    double lowest() const;                      // nm, the shortest run
    double highest() const;                     // nm, the longest run

private:
    // knots in increasing move, the origin among them, and the curve's slope at each
    struct Side {
        std::vector<double> moves, changes, slopes;
        double at(double move) const;
    };

    Side longer_, shorter_;
};

}
