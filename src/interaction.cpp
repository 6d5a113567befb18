#include "interaction.hpp"
#include "util.hpp"

#include <Eigen/Dense>

#include <cmath>
#include <string>

namespace ecmis {

namespace {

constexpr long terms = 5;
const char* const names[terms] = {"a_longer", "a_shorter", "b_longer", "b_shorter", "c"};

Eigen::RowVectorXd design_row(double x, double y)
{
    Eigen::RowVectorXd row(terms);
    row << (x > 0 ? x * x : 0), (x < 0 ? x * x : 0), (y > 0 ? y * y : 0), (y < 0 ? y * y : 0), x * y;
    return row;
}

// names the coefficients no run touches, or else says the runs tie some of them together
std::string undetermined(const Eigen::MatrixXd& design)
{
    std::string unused;
    for (long term = 0; term < terms; ++term)
        if (design.col(term).isZero(0))
            unused += std::string(unused.empty() ? "" : ", ") + names[term];
    if (unused.empty())
        return "interaction: the runs do not separate the five coefficients";
    return "interaction: no run determines " + unused;
}

}

double Interaction::value(double x, double y) const
{
    double a = x > 0 ? a_longer : x < 0 ? a_shorter : 0;
    double b = y > 0 ? b_longer : y < 0 ? b_shorter : 0;
    return a * x * x + b * y * y + c * x * y;
}

Interaction fit_interaction(const std::vector<GroupRun>& runs, double& rms)
{
    if (runs.size() < size_t(terms))
        throw Error("interaction: " + std::to_string(runs.size()) + " runs for five coefficients");
    Eigen::MatrixXd design(long(runs.size()), terms);
    Eigen::VectorXd residual(long(runs.size()));
    for (size_t k = 0; k < runs.size(); ++k) {
        const auto& run = runs[k];
        if (!std::isfinite(run.x) || !std::isfinite(run.y) || !std::isfinite(run.residual))
            throw Error("interaction: run " + std::to_string(k) + " has a move or residual that is not finite");
        design.row(long(k)) = design_row(run.x, run.y);
        residual(long(k)) = run.residual;
    }

    Eigen::ColPivHouseholderQR<Eigen::MatrixXd> solver(design);
    if (solver.rank() < terms)
        throw Error(undetermined(design));
    Eigen::VectorXd solution = solver.solve(residual);
    if (!solution.allFinite())
        throw Error("interaction: the fit's coefficients are not finite");
    rms = std::sqrt((design * solution - residual).squaredNorm() / double(runs.size()));
    return {solution(0), solution(1), solution(2), solution(3), solution(4)};
}

}
