#include "interpolation.hpp"
#include "util.hpp"

#include <cmath>

namespace ecmis {

namespace {

// index of the interval that holds value, and the share of the way through it
std::pair<size_t, double> locate(const std::vector<double>& axis, double value, const char* name)
{
    if (axis.size() < 2)
        throw Error(std::string("interpolation: the ") + name + " axis has fewer than two points");
    for (size_t k = 0; k + 1 < axis.size(); ++k)
        if (!(axis[k] < axis[k + 1]))
            throw Error(std::string("interpolation: the ") + name + " axis does not increase");
    if (!std::isfinite(value) || value < axis.front() || value > axis.back())
        throw Error(std::string("interpolation: ") + name + " " + format_number(value) + " lies outside " + format_number(axis.front()) +
                    " to " + format_number(axis.back()) + ", and the table is not extrapolated");
    size_t k = 0;
    while (k + 2 < axis.size() && value > axis[k + 1])
        ++k;
    return {k, (value - axis[k]) / (axis[k + 1] - axis[k])};
}

}

double bilinear(const std::vector<double>& rows, const std::vector<double>& columns, const Eigen::MatrixXd& values, double row,
                double column)
{
    if (values.rows() != long(rows.size()) || values.cols() != long(columns.size()))
        throw Error("interpolation: a table of " + std::to_string(values.rows()) + " x " + std::to_string(values.cols()) + " on axes of " +
                    std::to_string(rows.size()) + " x " + std::to_string(columns.size()));
    auto [r, u] = locate(rows, row, "row");
    auto [c, v] = locate(columns, column, "column");
    double low = values(r, c) * (1 - v) + values(r, c + 1) * v;
    double high = values(r + 1, c) * (1 - v) + values(r + 1, c + 1) * v;
    return low * (1 - u) + high * u;
}

}
