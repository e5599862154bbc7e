* extracted array
